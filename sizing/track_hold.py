"""Sampling switch sizing: transmission-gate on-resistance against fins and common mode."""

import argparse

from simulation import kit

FOLDER = str(kit.ROOT / "build" / "sizing" / "track_hold")
FINS = [(4, 6), (6, 8), (8, 12), (12, 16)]
COMMON_MODES = [0.40, 0.42, 0.45, 0.48, 0.50, 0.52]
HOLD_CAP_FF = 14.0


def device(name, drain, gate, source, bulk, model, fins):
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} asej={{{fins}*1.19e-15}} "
            f"adej={{{fins}*1.19e-15}} psej={{{fins}*27e-9+88e-9}} pdej={{{fins}*27e-9+88e-9}}")


def on_resistance(corner, nfins, pfins):
    """Ohms against common mode; the hold side sits 1 mV above the input."""
    lines = ["switch on-resistance", kit.header(corner), "Vdd VDD 0 {vdd}", "Vin IN 0 0.45",
             "Vhold HOLD 0 0.451", "Vck CK 0 {vdd}", "Vckb CKB 0 0",
             device("Nswn", "HOLD", "CK", "IN", "0", "nmos_slvt", nfins),
             device("Nswp", "HOLD", "CKB", "IN", "VDD", "pmos_slvt", pfins)]
    lines += [".control", "set noaskquit"]
    for index, common in enumerate(COMMON_MODES):
        lines += [f"alter Vin dc={common}", f"alter Vhold dc={common + 1e-3}", "op",
                  f"let r{index} = 1m / abs(i(Vhold))", f"print r{index}"]
    lines += [".endc"]
    log = kit.run("\n".join(lines), FOLDER, f"ron_{corner.name}_{nfins}_{pfins}", 120,
                  expect=[f"r{index}" for index in range(len(COMMON_MODES))])
    values = kit.measures(log)
    return [values[f"r{index}"] for index in range(len(COMMON_MODES))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    args = parser.parse_args()
    corners = kit.corners()

    print("switch on-resistance in ohms (slvt transmission gate)")
    print("corner   nfin pfin  " + "  ".join(f"{common:5.2f} V" for common in COMMON_MODES))
    worst = {}
    for name in args.corners.split(","):
        for nfins, pfins in FINS:
            row = on_resistance(corners[name], nfins, pfins)
            worst[(nfins, pfins)] = max(worst.get((nfins, pfins), 0.0), max(row))
            print(f"{name:8s} {nfins:4d} {pfins:4d}  " + "  ".join(f"{value:7.0f}" for value in row))

    # Choice
    chosen = (8, 12)
    tau_ps = worst[chosen] * HOLD_CAP_FF * 1e-3
    noise_mv = (2 * 1.380649e-23 * 398.15 / (HOLD_CAP_FF * 1e-15)) ** 0.5 * 1e3
    print(f"chosen: nfin {chosen[0]}, pfin {chosen[1]}, worst on-resistance {worst[chosen]:.0f} ohm, "
          f"switch time constant {tau_ps:.1f} ps on {HOLD_CAP_FF:.0f} fF, small beside the 1.5 kohm source")
    print(f"hold capacitance {HOLD_CAP_FF:.0f} fF a side with the comparator inputs: "
          f"kT/C {noise_mv:.2f} mV rms differential at 125 C")


if __name__ == "__main__":
    main()
