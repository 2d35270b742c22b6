"""Bench offset: the 28 comparators and the CTLE before and after the RTL's trim, on transistors at one corner."""

import argparse
import re
import subprocess
from pathlib import Path

from simulation import kit, mismatch
from benches import servo
from benches.blocks import ctle

RUNS = kit.ROOT / "build" / "offset"
TESTBENCH = kit.ROOT / "benches" / "rtl" / "offset_trim_tb.sv"
TRIM_FSM = kit.ROOT / "rtl" / "trim_fsm.sv"


class OffsetError(RuntimeError):
    pass


def model_text(untrimmed, table):
    """The trim testbench's model file: threshold at +0, step and tap for the 28 comparators and the detector
    comparator, then the detector flag and the CTLE's offset and bit shifts at high boost, all in mV."""
    lines = []
    for k in range(4):
        for j in range(7):
            threshold = servo.slice_channels(k)[j].threshold_mv + untrimmed["offset_mv"][k][j]
            step = untrimmed["trim_step_mv"][k][j]
            tap = untrimmed["operating_mv"][f"tap{j}"]
            lines.append(f"{threshold:.4f} {step:.4f} {tap:.4f}")
    detector = untrimmed.get("detector_offset_mv")
    if detector is None:
        lines.append("0.0 1.0 0.0")
    else:
        lines.append(f"{detector:.4f} {untrimmed['detector_trim_step_mv']:.4f} 0.0")
    high = table["high"]
    if len(high["bits"]) != 5 or len(high["bits_negative"]) != 5:
        raise OffsetError("the CTLE table needs five shifts for each sign")
    words = [int(detector is not None), high["offset_mv"]] + list(high["bits"]) + list(high["bits_negative"])
    lines.append(" ".join(f"{value:.4f}" if isinstance(value, float) else str(value) for value in words))
    return "\n".join(lines) + "\n"


def parse_trim_log(text, detector=False):
    """Trim codes from the testbench's output: {(k, j): signed code}, "detector", and "ctle" as the front end's code."""
    if "offset_trim error" in text or "offset_trim timeout" in text or not re.search(r"(?m)^offset_trim done", text):
        raise OffsetError(f"trim testbench failed: {text.strip().splitlines()[-1:] or 'no output'}")
    words = {int(n): int(word) for n, word in re.findall(r"(?m)^offset_trim comparator (\d+) word (\d+)\s*$", text)}
    if sorted(words) != list(range(28)) or len(re.findall(r"(?m)^offset_trim comparator", text)) != 28:
        raise OffsetError("trim testbench did not report every comparator once")
    codes = {(n // 7, n % 7): servo.signed_trim(word) for n, word in words.items()}
    if detector:
        match = re.search(r"(?m)^offset_trim detector word (\d+)\s*$", text)
        if not match:
            raise OffsetError("trim testbench did not report the detector comparator")
        codes["detector"] = servo.signed_trim(int(match.group(1)))
    match = re.search(r"(?m)^offset_trim ctle word (\d+)\s*$", text)
    if not match:
        raise OffsetError("trim testbench did not report the CTLE code")
    # trim_fsm's sign bit lowers the output, which is the front end's negative code
    codes["ctle"] = -servo.signed_trim(int(match.group(1)))
    return codes


def run_trim(folder, untrimmed, table):
    """trim_fsm in Icarus against the comparator and CTLE figures; returns parse_trim_log's codes."""
    if not TRIM_FSM.is_file():
        raise OffsetError(f"{TRIM_FSM.name} is missing, so the trim codes cannot come from the RTL")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = folder / "trim_model.txt"
    model.write_text(model_text(untrimmed, table))
    vvp = folder / "offset_trim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(TESTBENCH), str(TRIM_FSM)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise OffsetError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+model={model}"], capture_output=True, text=True, timeout=600)
    (folder / "offset_trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise OffsetError(f"vvp failed with exit {done.returncode}")
    return parse_trim_log(done.stdout, untrimmed.get("detector_offset_mv") is not None)


def worst(rows):
    return max((value for row in rows for value in row), key=abs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--parallel", type=int, default=servo.PARALLEL, help="ngspice runs at a time")
    args = parser.parse_args()
    kit.yield_cores()
    context = kit.Context.create(args.corner, cells=servo.CELLS, wire_scale=args.wire_scale)
    folder = Path(args.folder or (context.folder if context.from_signoff else RUNS / context.run_name))
    start = kit.cpu_seconds()
    cpu = {}

    def staged(name, function, *arguments, **options):
        begun = kit.cpu_seconds()
        found = function(*arguments, **options)
        cpu[name] = kit.cpu_seconds() - begun
        return found

    untrimmed = staged("untrimmed", servo.comparator_offsets, context, folder / "untrimmed", parallel=args.parallel)
    table = staged("ctle_table", ctle.offset_table, context, folder / "ctle")
    codes = staged("trim", run_trim, folder / "trim", untrimmed, table)
    comparator_codes = {key: value for key, value in codes.items() if key != "ctle"}
    trimmed = staged("trimmed", servo.comparator_offsets, context, folder / "trimmed", codes=comparator_codes,
                     parallel=args.parallel)
    residual = staged("ctle_trimmed", ctle.run_residuals, context, folder / "ctle",
                      {"high": codes["ctle"], "low": codes["ctle"]})

    operating = untrimmed["operating_mv"]
    print(f"wire_scale = {context.wire_scale:g}")
    print(f"corner = {context.corner.name}   (schematic, bench offset, seed {mismatch.SEED}, "
          "trim codes from rtl/trim_fsm.sv in Icarus on the servo's figures)")
    for k in range(4):
        print(f"untrimmed_slice{k} = " + " ".join(f"{value:+.1f}" for value in untrimmed["offset_to_tap_mv"][k]) + " mV")
        print(f"trim_codes_slice{k} = " + " ".join(f"{codes[(k, j)]:+d}" for j in range(7)))
        print(f"trimmed_slice{k} = " + " ".join(f"{value:+.1f}" for value in trimmed["offset_to_tap_mv"][k]) + " mV")
    print(f"untrimmed_mv = {abs(worst(untrimmed['offset_to_tap_mv'])):.2f}   "
          "(worst of 28, input-referred at the hold node against its own reference pair)")
    print(f"trimmed_mv = {abs(worst(trimmed['offset_to_tap_mv'])):.2f}   (worst of 28 at the RTL's codes, limit 12)")
    print(f"trimmed_from_nominal_mv = {abs(worst(trimmed['offset_mv'])):.2f}   "
          "(worst of 28 against the nominal thresholds, ladder error included)")
    taps = [operating[f"tap{j}"] - threshold for j, threshold in enumerate(servo.levels.THRESHOLDS_MV)]
    print(f"ladder_tap_error_mv = {worst([taps]):+.2f}   (worst reference pair against its nominal threshold)")
    print(f"trim_range_mv = {untrimmed['trim_range_mv']:.1f}   (least range toward the sign each comparator needs)")
    print(f"ctle_untrimmed_mv = {table['high']['offset_mv']:.2f}   (high boost, code 0)")
    print(f"ctle_code = {codes['ctle']:+d}")
    print(f"ctle_trimmed_mv = {residual['high'] * 1e3:.2f}   (high boost)")
    print(f"ladder_minus_ctle_cm_mv = {operating['ladder_center'] - operating['ctle_cm']:.1f}")
    if untrimmed.get("missing"):
        print(f"missing: {untrimmed['missing']}")
    else:
        print(f"detector_untrimmed_mv = {untrimmed['detector_offset_mv']:.2f}")
        print(f"detector_trimmed_mv = {trimmed['detector_offset_mv']:.2f}")
    servo_cpu = (untrimmed["cpu_s"] + trimmed["cpu_s"]) / (untrimmed["comparators"] + trimmed["comparators"])
    print(f"servo_cpu_s_per_comparator = {servo_cpu:.1f}")
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {kit.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    main()
