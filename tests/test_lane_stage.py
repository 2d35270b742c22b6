import copy
import json
import re
from pathlib import Path

import numpy
import pytest

from benches import frontend_pulse, lane_deck, lane_stage, lane_windows
from benches.lane_stage import StageError
from lane import levels
from model import presets
from simulation import kit, mismatch

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "lane_stage_model_summary.json"
NOMINAL = kit.Corner("tt", "tt", 0.7, 25.0, ())
SLOW = kit.Corner("ss_hot", "ss", 0.665, 125.0, ())


def context(tmp_path):
    netlist = kit.cell_netlist()
    return kit.Context(NOMINAL, "* header\n", netlist, tmp_path, False)


def long_codes():
    return copy.deepcopy(json.loads(CASE.read_text())["long"]["codes"])


def pins(controls, name, width):
    return "".join(str(controls[pin]) for pin in levels.bus(name, width))


def control_section(deck):
    lines = deck.splitlines()
    start, stop = lines.index(".control"), lines.index(".endc")
    return lines[start + 1:stop]


# Mismatch

def leaf_devices(cell):
    return sum(1 for line in (ROOT / "lane" / f"{cell}.sp").read_text().splitlines() if line[:1] in ("N", "n"))


def test_alter_lines_cover_every_lane_device(tmp_path):
    netlist = lane_stage.lane_netlist(context(tmp_path))
    alters = mismatch.alter_lines(netlist, mismatch.lane_instances())
    paths = [mismatch.parse_alter(line)[0] for line in alters]
    slice_devices = leaf_devices("clkbuf") + leaf_devices("track_hold") + 7 * leaf_devices("strongarm")
    expected = (leaf_devices("rx_term") + leaf_devices("bias") + leaf_devices("ctle") + leaf_devices("ref_ladder")
                + 2 * leaf_devices("qbuf") + 4 * slice_devices + leaf_devices("quad_detector") + 3 * leaf_devices("strongarm"))
    assert len(paths) == len(set(paths)) == expected
    assert "xlane.xs2.xc5.nsp" in paths or any(path.startswith("xlane.xs2.xc5.") for path in paths)
    assert any(path.startswith("xlane.xdetcmp.") for path in paths)
    assert any(path.startswith("xlane.xqq.") for path in paths)


def test_lane_decks_alter_before_the_run(tmp_path):
    run_context = context(tmp_path)
    alters = mismatch.alter_lines(lane_stage.lane_netlist(run_context), mismatch.lane_instances())
    controls = lane_stage.lane_controls(long_codes(), "long")
    clock = lane_stage.clock_delay_deck(run_context, controls, 8.0, alters)
    prbs, _ = lane_stage.prbs_deck(run_context, [1, 0, 1, 1], 1e-9, 8.0, controls, "channel_long_ladder", 2e-9, alters)
    written = next(line for line in control_section(prbs) if line.startswith("wrdata"))
    assert all(f"v({node})" in written for node in lane_stage.COMPARATOR_CLOCKS)
    for deck in (clock, prbs):
        section = control_section(deck)
        assert section[:len(alters)] == alters
        assert section.index("run") >= len(alters)
        assert ".option rshunt=1e9 klu" in deck.splitlines()


def test_prbs_deck_runs_past_its_stop(tmp_path):
    run_context = context(tmp_path)
    controls = lane_stage.lane_controls(long_codes(), "long")
    stop = 20.0212e-9
    deck, _ = lane_stage.prbs_deck(run_context, [1, 0, 1, 1], 1e-9, 8.0, controls, "channel_long_ladder", stop, [])
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[2]) >= stop - 1e-15


def test_comparator_clocks_are_nets_of_the_lane():
    # a slice's comparator clock is a port, so the saved vector is the lane net on that port
    lane_text = (ROOT / "lane" / "lane.sp").read_text().replace("\n+ ", " ")
    for k, node in enumerate(lane_stage.COMPARATOR_CLOCKS):
        instance = next(line.split() for line in lane_text.splitlines() if line.startswith(f"xs{k} "))
        ports = levels.slice_ports()
        assert instance[1:-1][ports.index("CKCMP")].lower() == node.split(".", 1)[1]


def test_pulse_deck_carries_the_lane_values_and_the_offset_word(tmp_path):
    deck = frontend_pulse.deck(context(tmp_path), "channel_long_ladder", 1, 0b100011)
    ctle = [line for line in deck.splitlines() if line.startswith("xctle PADP PADN CTP CTN boost")]
    assert ctle == ["xctle PADP PADN CTP CTN boost VDD 0 0 0 VDD VDD NBIAS VDD 0 ctle"]
    alters = dict(mismatch.parse_alter(line) for line in deck.splitlines() if line.startswith("alter "))
    path = next(path for path in alters if path.startswith("xc2_5."))
    lane_path = "xlane.xs2.xc5." + path.split(".", 1)[1]
    assert alters[path] == pytest.approx(mismatch.shift(lane_path), abs=1e-9)
    assert alters[path] != pytest.approx(mismatch.shift("xlane.xs2.xc4." + path.split(".", 1)[1]), abs=1e-9)
    assert sum(1 for path in alters if path.startswith("xctle.")) == leaf_devices("ctle")
    section = control_section(deck)
    assert section.index("run") > max(index for index, line in enumerate(section) if line.startswith("alter "))


def test_pulse_deck_starts_its_bit_after_four_idle_ui(tmp_path):
    deck = frontend_pulse.deck(context(tmp_path), "channel_long_ladder", 1)
    source = next(line for line in deck.splitlines() if line.startswith("Vtxp"))
    words = source.split("PWL(")[1].rstrip(")").split()
    points = [(float(time), float(level)) for time, level in zip(words[::2], words[1::2])]
    first = min(time for time, level in points if level != 0.0)
    assert frontend_pulse.PULSE_START == pytest.approx(4 * lane_deck.UI)
    assert first == pytest.approx(frontend_pulse.PULSE_START + lane_deck.TX_EDGE, abs=1e-13)
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[2]) == pytest.approx(frontend_pulse.PULSE_START + 16 * lane_deck.UI)


def test_pulse_response_takes_its_baseline_from_the_idle_lead(monkeypatch, tmp_path):
    step = 1e-12
    time = numpy.arange(0.0, frontend_pulse.PULSE_START + 16 * lane_deck.UI + step / 2, step)
    shape = numpy.where(time >= frontend_pulse.PULSE_START,
                        0.1 * numpy.exp(-(time - frontend_pulse.PULSE_START) / 200e-12), 0.0)

    def run(deck, folder, name, timeout_s=3600, expect=()):
        table = numpy.column_stack([time, 0.45 + 0.003 + shape / 2, 0.45 - shape / 2])
        numpy.savetxt(Path(folder) / "pulse.dat", table, header="time holdp holdn", comments="")
        return ""

    monkeypatch.setattr(frontend_pulse.kit, "run", run)
    (tmp_path / "pulse").mkdir()
    grid, response = frontend_pulse.pulse_response(context(tmp_path))
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(16 * lane_deck.UI - 1e-12)
    assert response[0] == pytest.approx(0.1, abs=1e-9)
    assert response[200] == pytest.approx(0.1 * numpy.exp(-1), abs=1e-6)


def test_pulse_deck_tracks_on_the_first_two_slices(tmp_path):
    deck = frontend_pulse.deck(context(tmp_path), "channel_long_ladder", 1)
    switches = {line.split()[0]: line.split()[5:7] for line in deck.splitlines() if line.startswith("xth")}
    assert switches == {"xth0": ["VDD", "0"], "xth1": ["VDD", "0"], "xth2": ["0", "VDD"], "xth3": ["0", "VDD"]}
    source = next(line for line in deck.splitlines() if line.startswith("Vtxp"))
    levels_v = [float(word.rstrip(")")) for word in source.split("PWL(")[1].split()[1::2]]
    assert min(levels_v) == 0.0 and max(levels_v) == pytest.approx(lane_deck.TX_SWING / 2)
    assert ".save v(hp0) v(hn0)" in deck
    nominal = frontend_pulse.deck(context(tmp_path), "channel_long_ladder", 1, mismatched=False)
    assert "alter " not in nominal


def write_figures(tmp_path, corner="tt", phase=300.0):
    raw = json.loads((ROOT / "tests" / "cases" / "model_figures_tt_standin.json").read_text())
    raw["corner"] = corner
    raw["pulse"]["long"] = {"step_ps": 2.0, "mv": [0.0, 10.0, 40.0, 100.0, 60.0] + [0.0] * 300}
    raw["sample_phase_ps"]["long"] = phase
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(raw))
    summary = json.loads(CASE.read_text())
    summary["figures"] = str(path)
    summary_path = tmp_path / "model_summary.json"
    summary_path.write_text(json.dumps(summary))
    return summary_path


def test_model_pulse_gives_the_model_stage_phase(tmp_path):
    time, response, phase = lane_stage.model_pulse(write_figures(tmp_path, phase=7.0), "long", "tt")
    assert phase == pytest.approx(7e-12)
    assert time[1] - time[0] == pytest.approx(2e-12)
    assert numpy.interp(phase, time, response) == pytest.approx(0.08)


def test_model_pulse_rejects_other_corner_and_garbage(tmp_path):
    with pytest.raises(StageError):
        lane_stage.model_pulse(write_figures(tmp_path, corner="ss_hot"), "long", "tt")
    summary_path = write_figures(tmp_path)
    summary = json.loads(summary_path.read_text())
    del summary["figures"]
    summary_path.write_text(json.dumps(summary))
    with pytest.raises(StageError):
        lane_stage.model_pulse(summary_path, "long", "tt")
    summary_path = write_figures(tmp_path)
    (tmp_path / "figures.json").write_text("{\"corner\": ")
    with pytest.raises(ValueError):
        lane_stage.model_pulse(summary_path, "long", "tt")


# Codes to pins

def test_known_codes_give_known_pins():
    controls = lane_stage.lane_controls(long_codes(), "long")
    assert controls["BOOST"] == 1
    assert pins(controls, "OFS", 6) == "100001"
    assert pins(controls, "FINEI", 6) == "100100"
    assert pins(controls, "FINEQ", 6) == "011011"
    assert pins(controls, "COARSEI", 8) == "00011111"
    assert pins(controls, "COARSEQ", 8) == "00000111"
    assert pins(controls, "DTRIM", 6) == "000001"
    assert "".join(str(controls[f"TRIM0_3_{bit}"]) for bit in range(5, -1, -1)) == "100101"
    assert "".join(str(controls[f"TRIM1_0_{bit}"]) for bit in range(5, -1, -1)) == "001000"
    assert controls["HOLD"] == controls["DETCAL"] == 0
    assert all(controls[f"CAL{k}_{j}"] == 0 for k in range(4) for j in range(7))


def test_trim_sign_is_not_swapped():
    codes = long_codes()
    codes["trims"][2][6] = -10
    negative = lane_stage.lane_controls(codes, "long")
    codes["trims"][2][6] = 10
    positive = lane_stage.lane_controls(codes, "long")
    assert (negative["TRIM2_6_5"], positive["TRIM2_6_5"]) == (0, 1)
    assert [negative[f"TRIM2_6_{bit}"] for bit in range(5)] == [positive[f"TRIM2_6_{bit}"] for bit in range(5)]
    assert lane_stage.sign_magnitude(-7) == 7 and lane_stage.sign_magnitude(7) == 39


@pytest.mark.parametrize("key, value", [("fine", 64), ("fine", "36"), ("ctle_word", -1), ("coarse_i", 9), ("det_trim", 32),
                                        ("det_trim", 1.0), ("boost", "low"), ("trims", [[0] * 7] * 3)])
def test_bad_codes_fail(key, value):
    codes = long_codes()
    codes[key] = value
    with pytest.raises(StageError):
        lane_stage.lane_controls(codes, "long")


def test_missing_code_fails():
    codes = long_codes()
    del codes["det_trim"]
    with pytest.raises(StageError):
        lane_stage.lane_controls(codes, "long")


def test_lane_instance_ties_every_control_pin():
    controls = lane_stage.lane_controls(long_codes(), "long")
    line = lane_deck.lane_instance(controls)[0].replace("\n+ ", " ")
    nets = line.split()[1:-1]
    ports = levels.lane_ports()
    assert len(nets) == len(ports)
    for port, net in zip(ports, nets):
        if port in controls:
            assert net == ("ctl_hi" if controls[port] else "0")
    assert nets[ports.index("DETCAL")] == "0" and nets[ports.index("DET")] == "det"


# Bench skew

def pulse_delays(lines):
    found = {}
    for line in lines:
        match = re.match(r"V(\w+) \S+ 0 PULSE\(\S+ \S+ (\S+) ", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("skew_ps", [8.0, -8.0])
def test_skew_moves_the_q_source(skew_ps):
    falling = 1.3e-9
    delays = pulse_delays(lane_stage.bench_clocks(falling, skew_ps))
    assert set(delays) == {"iCKIP", "iCKIN", "qCKQP", "qCKQN"}
    spacing = (delays["qCKQP"] - delays["iCKIP"]) % lane_deck.CLOCK_PERIOD
    assert spacing == pytest.approx(lane_deck.UI + skew_ps * 1e-12, abs=0.2e-12)
    assert delays["qCKQN"] == delays["qCKQP"] and delays["iCKIN"] == delays["iCKIP"]


def test_skew_sign_by_corner():
    assert lane_stage.bench_skew_ps(NOMINAL) == 8.0
    assert lane_stage.bench_skew_ps(SLOW) == -8.0


# Model stage summary

def test_model_result_reads_codes_and_eye():
    codes, eye, source = lane_stage.model_result(CASE, "short", "tt")
    assert (eye, source, codes["boost"]) == (300.0, "nearest codes", "low")
    assert lane_stage.lane_controls(codes, "short")["BOOST"] == 0


def test_model_result_rejects_other_corner_and_garbage(tmp_path):
    with pytest.raises(StageError):
        lane_stage.model_result(CASE, "long", "ss_hot")
    with pytest.raises(StageError):
        lane_stage.model_result(tmp_path / "none.json", "long", "tt")
    summary = json.loads(CASE.read_text())
    summary["long"]["eye_height_mv"] = "wide"
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(summary))
    with pytest.raises(StageError):
        lane_stage.model_result(garbled, "long", "tt")
    garbled.write_text("{\"corner\": \"tt\", \"long\": ")
    with pytest.raises(ValueError):
        lane_stage.model_result(garbled, "long", "tt")


def test_report_prints_the_cpu_of_each_stage(capsys):
    figures = {"errors": 0, "bits": 130, "eye_height_mv": 200.0, "energy_pj_per_bit": 0.4, "main_cursor_mv": 100.0,
               "eye_error_pct": 1.0, "cpu_s": 30.0, "cpu_s_by_stage": {"clock_path": 5.0, "transient": 20.0, "replay": 1.0}}
    assert lane_stage.report(figures) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [float(printed[f"cpu_s_lane_{name}"]) for name in ("clock_path", "transient", "replay")] == [5.0, 20.0, 1.0]
    assert float(printed["cpu_s_lane_stage"]) == 30.0
    assert lane_stage.report(dict(figures, eye_error_pct=None)) == 1


# Both modes

def mode_figures(errors=0, eye_error_pct=1.0):
    return {"errors": errors, "bits": 127, "eye_height_mv": 200.0, "energy_pj_per_bit": 0.4, "main_cursor_mv": 100.0,
            "eye_error_pct": eye_error_pct, "cpu_s": 30.0, "cpu_s_by_stage": {"clock_path": 5.0}}


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_report_modes_keeps_long_names_and_prefixes_short(capsys):
    assert lane_stage.report_modes({"long": mode_figures(0), "short": mode_figures(3)}) == 0
    printed = printed_figures(capsys)
    assert (printed["errors"], printed["short_errors"]) == ("0", "3")
    assert (printed["cpu_s_lane_clock_path"], printed["short_cpu_s_lane_clock_path"]) == ("5.0", "5.0")
    assert printed["short_bits"] == "127" and "short_eye_error_pct" in printed


@pytest.mark.parametrize("failed", ["long", "short"])
def test_report_modes_fails_when_either_mode_failed(failed, capsys):
    outcome = {"long": mode_figures(), "short": mode_figures()}
    outcome[failed] = kit.SimulationError("lane: ngspice failed")
    assert lane_stage.report_modes(outcome) == 1
    printed = printed_figures(capsys)
    other = "short_errors" if failed == "long" else "errors"
    assert other in printed
    assert ("errors" in printed) == (failed == "short") and ("short_errors" in printed) == (failed == "long")


def test_report_modes_fails_on_a_missing_mode_or_figure(capsys):
    assert lane_stage.report_modes({"long": mode_figures()}) == 1
    assert lane_stage.report_modes({"long": mode_figures(), "short": mode_figures(eye_error_pct=None)}) == 1
    assert "short_eye_error_pct" not in printed_figures(capsys)


def test_run_modes_gives_each_mode_its_own_error(tmp_path):
    summary = json.loads(CASE.read_text())
    del summary["short"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps(summary))
    outcome = lane_stage.run_modes(context(tmp_path), ("long", "short"), summary_file=tmp_path / "none.json")
    assert list(outcome) == ["long", "short"]
    assert all(isinstance(found, StageError) for found in outcome.values())
    found = lane_stage.run_modes(context(tmp_path), ("short",), summary_file=partial)["short"]
    assert isinstance(found, StageError) and "no codes for short mode" in str(found)
    with pytest.raises(StageError):
        lane_stage.run(context(tmp_path), "short", summary_file=partial)
    with pytest.raises(StageError):
        lane_stage.run(context(tmp_path), "medium", summary_file=partial)


# Logic filled ahead of a deck

def ideal_run(window, phase, flips=()):
    """Events of a clean lane run: clock k falls as slice k samples, each word 110 ps after its sample."""
    ui, first = 125, int(round((lane_stage.TX_START + phase) * 1e12))
    bits = lane_windows.sequence(window)
    words = {}
    for index, bit in enumerate(bits):
        word = lane_stage.ONE_WORD if bit else lane_stage.ZERO_WORD
        words[first + index * ui + 110] = (index % 4, word ^ (0b1111111 if index in flips else 0))
    end = first + (window.sent - 1) * ui + int(lane_stage.CAPTURE_DELAY * 1e12)
    slices, events = [0] * 4, []
    for moment in range(0, end + 1):
        clocks = sum(1 << k for k in range(4) if (moment - first - k * ui) % (4 * ui) >= 2 * ui)
        if moment in words:
            k, word = words[moment]
            slices[k] = word
        value = clocks | sum(word << (4 + 7 * k) for k, word in enumerate(slices))
        if not events or events[-1][1] != value:
            events.append((moment, value))
    return events


@pytest.mark.parametrize("deck", [0, 1])
def test_filled_logic_decides_every_compared_bit(tmp_path, deck):
    window = lane_windows.plan(warmup=16, fill=lane_windows.FILL)[deck]
    phase = 180e-12
    taps = presets.read_presets(mode="long")
    flipped = window.warmup + 7
    decided = lane_stage.logic_decisions(tmp_path, ideal_run(window, phase, flips=(flipped,)), window, phase, taps, True)
    latency, decisions = lane_windows.match(window, decided)
    sent = lane_windows.sequence(window)[window.warmup:]
    assert [index for index, (a, b) in enumerate(zip(decisions, sent)) if a != b] == [7]
    errors = lane_windows.latency_errors(window, decided)
    assert all(count > window.compared // 4 for index, count in enumerate(errors) if index != latency and count is not None)
    # the logic was deciding before the deck's first bit
    assert latency < window.fill


def test_logic_without_fill_starts_inside_the_deck(tmp_path):
    window = lane_windows.plan()[0]
    phase = 180e-12
    decided = lane_stage.logic_decisions(tmp_path, ideal_run(window, phase), window, phase,
                                         presets.read_presets(mode="long"), True)
    latency, decisions = lane_windows.match(window, decided)
    assert latency > 30
    assert decisions == lane_windows.sequence(window)[window.warmup:]


def test_a_warmup_inside_the_lead_fails():
    window = lane_windows.plan(warmup=lane_stage.HANDOVER_BIT + 1, fill=lane_windows.FILL)[0]
    with pytest.raises(StageError):
        lane_stage.lead_events(ideal_run(window, 180e-12), window, 180e-12)
