import argparse
import re
import subprocess

import numpy
import pytest

from benches import quad, quad_seeds
from benches.blocks.qbuf import MeasurementError

PS = 1e-12
UI = 125 * PS


def turn_offs(periods, offsets):
    return [numpy.array([300 * PS + n * 4 * UI + k * UI + offsets[k] for n in range(periods)]) for k in range(4)]


def test_trim_words_round_trip_with_sign_bit_for_positive():
    assert quad.trim_word(5) == 0b100101
    assert quad.trim_word(-5) == 0b000101
    assert quad.trim_word(0) == 0
    for code in range(-31, 32):
        assert quad.trim_code(quad.trim_word(code)) == code
    with pytest.raises(ValueError):
        quad.trim_word(32)
    with pytest.raises(ValueError):
        quad.trim_code(64)


def test_error_is_the_worst_spacing_in_either_direction():
    late_q = turn_offs(20, (0, 2.5 * PS, 0, 0))
    early_ib = turn_offs(20, (0, 0, -1.0 * PS, 0))
    assert quad.error_ps(late_q)[0] == pytest.approx(2.5)
    assert quad.error_ps(early_ib)[0] == pytest.approx(1.0)
    assert quad.error_ps(turn_offs(20, (0, 0, 0, 3 * PS)))[0] == pytest.approx(3.0)


def test_error_needs_sixteen_cycles():
    with pytest.raises(MeasurementError):
        quad.error_ps(turn_offs(10, (0, 0, 0, 0)))


CASES = quad.ROOT / "tests" / "cases"


def test_code_log_reads_every_change_and_fails_on_none():
    rows = quad.code_log((CASES / "quad_bench_new_log.txt").read_text())
    assert len(rows) == 5
    assert rows[-1][0] == pytest.approx(66.6e-9)
    assert rows[-1][1] == {"fine": 37, "coarse_i": 4, "coarse_q": 4, "duty_i": 35, "duty_q": 29, "chop": 1, "failed": 0}
    with pytest.raises(quad.QuadError):
        quad.code_log("ngspice said nothing")


def test_code_log_fails_on_a_missing_or_garbled_field():
    line = "quad_bench codes at 600 ps fine 32 coarse_i 4 coarse_q 4 duty_i 32 duty_q 32 chop 0 failed 0\n"
    with pytest.raises(quad.QuadError, match="duty_q"):
        quad.code_log(line.replace(" duty_q 32", ""))
    for garbled in (line.replace("duty_i 32", "duty_i x2"), line.replace("chop 0 ", "chop "),
                    line.replace("600 ps", "6e2 ps"), line.replace("fine 32", "fine 32 fine 33")):
        with pytest.raises(quad.QuadError):
            quad.code_log(garbled)


def test_trim_report_gives_each_pair_its_signed_code():
    log = "quad_bench trim done at 406750 ps codes 37 5 32\n"
    assert quad.trim_result(log) == {"fine": 5, "duty_i": -5, "duty_q": 0}
    assert quad.trim_result(log.replace("37 5 32", "5 37 40")) == {"fine": -5, "duty_i": 5, "duty_q": 8}
    with pytest.raises(quad.QuadError):
        quad.trim_result(log + log)
    with pytest.raises(quad.QuadError):
        quad.trim_result(log.replace(" 32\n", "\n"))
    with pytest.raises(quad.QuadError):
        quad.trim_result(log.replace(" 5 ", " x "))
    with pytest.raises(ValueError):
        quad.trim_result(log.replace(" 32\n", " 64\n"))


def test_trim_pins_are_sign_and_magnitude():
    assert quad.trim_pins(-5) == ["0", "0", "0", "vdd", "0", "vdd"]
    assert quad.trim_pins(5)[0] == "vdd"


def test_offsets_in_ps_take_each_pair_over_its_own_gain():
    gains = {"fine": 5.3e9, "duty_i": 2.66e9, "duty_q": 2.5e9}
    found = quad.offsets_ps({"fine": 1.06e-3, "duty_i": -1.33e-3, "duty_q": 0.5e-3}, gains)
    assert found["fine"] == pytest.approx(0.2)
    assert found["duty_i"] == pytest.approx(-0.5)
    assert found["duty_q"] == pytest.approx(0.2)
    assert quad.offsets_ps({"fine": -1.06e-3, "duty_i": 1.33e-3, "duty_q": 0.0}, gains)["duty_i"] == pytest.approx(0.5)


def test_offsets_in_ps_fail_on_a_missing_pair_or_a_bad_gain():
    offsets = {"fine": 1e-3, "duty_i": 1e-3, "duty_q": 1e-3}
    gains = {"fine": 5e9, "duty_i": 2.6e9, "duty_q": 2.6e9}
    with pytest.raises(MeasurementError):
        quad.offsets_ps({"fine": 1e-3, "duty_i": 1e-3}, gains)
    with pytest.raises(MeasurementError):
        quad.offsets_ps(offsets, {"fine": 5e9, "duty_i": 2.6e9})
    for bad in (0.0, -2.6e9, float("nan")):
        with pytest.raises(MeasurementError):
            quad.offsets_ps(offsets, dict(gains, duty_q=bad))
    with pytest.raises(MeasurementError):
        quad.offsets_ps(dict(offsets, fine=float("inf")), gains)


def test_worst_offset_is_the_largest_in_size_in_either_order():
    assert quad.worst_offset({"fine": 0.2, "duty_i": -0.7, "duty_q": 0.5}) == ("duty_i", -0.7)
    assert quad.worst_offset({"fine": -0.2, "duty_i": 0.5, "duty_q": -0.7}) == ("duty_q", -0.7)
    assert quad.worst_offset({"fine": 0.9, "duty_i": 0.5, "duty_q": -0.7}) == ("fine", 0.9)
    with pytest.raises(MeasurementError):
        quad.worst_offset({})


def test_mean_spacings_keep_their_order_and_sign():
    late_q = turn_offs(20, (0, 2.5 * PS, 0, 0))
    _, deviation = quad.error_ps(late_q)
    assert quad.mean_spacings_ps(deviation) == pytest.approx([2.5, -2.5, 0.0, 0.0])
    early_ib = turn_offs(20, (0, 0, -1.0 * PS, 0))
    assert quad.mean_spacings_ps(quad.error_ps(early_ib)[1]) == pytest.approx([0.0, -1.0, 1.0, 0.0])
    with pytest.raises(MeasurementError):
        quad.mean_spacings_ps(numpy.zeros((16, 3)))
    with pytest.raises(MeasurementError):
        quad.mean_spacings_ps(numpy.full((16, 4), numpy.nan))


def test_rising_charge_of_a_known_capacitor():
    time_axis = numpy.arange(0, 1001) * PS
    vdd = 0.7
    clock = vdd * numpy.clip((time_axis - 500 * PS) / (30 * PS), 0, 1)
    capacitance = 2e-15
    current = capacitance * numpy.gradient(clock, time_axis)
    assert quad.rising_charge_ff(time_axis, clock, current, vdd) == pytest.approx(2.0, rel=0.02)
    with pytest.raises(MeasurementError):
        quad.rising_charge_ff(time_axis, numpy.zeros_like(time_axis), current, vdd)


def test_skew_from_option_then_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SKEW_PS", raising=False)
    assert quad.skew_from(argparse.Namespace(skew_ps=-8.0)) == -8.0
    with pytest.raises(quad.QuadError):
        quad.skew_from(argparse.Namespace(skew_ps=None))
    monkeypatch.setenv("SIGNOFF_SKEW_PS", "8")
    assert quad.skew_from(argparse.Namespace(skew_ps=None)) == 8.0


def test_stop_time_reads_the_logic_and_fails_at_the_limit():
    log = "quad_bench codes at 588 ps fine 32 coarse_i 4 coarse_q 4 failed 0\nquad_bench settled at 92750 ps\n"
    assert quad.stop_time(log, 240e-9) == pytest.approx(92.75e-9)
    assert quad.stop_time("quad_bench trim done at 406750 ps code 37\n", 440e-9) == pytest.approx(406.75e-9)
    with pytest.raises(quad.QuadError):
        quad.stop_time(log.replace("settled", "stalled"), 240e-9)


def test_trace_summary_reads_acquisition_decisions_and_reason():
    log = ("quad_bench acquired at 110750 ps\n"
           "quad_bench settled at 150750 ps decisions 4 reason holds\n")
    assert quad.trace_summary(log) == (pytest.approx(110.75e-9), 4, "holds")
    assert quad.trace_summary(log.replace("4 reason holds", "12 reason turns"))[1:] == (12, "turns")
    for broken in (log.replace("acquired", "started"), log + log.splitlines()[1] + "\n",
                   log.replace("holds", "stalled"), log.replace("decisions 4", "decisions x")):
        with pytest.raises(quad.QuadError):
            quad.trace_summary(broken)


def test_coarse_moves_skip_the_reset_load():
    rows = quad.code_log((CASES / "quad_bench_new_log.txt").read_text())
    assert quad.coarse_moves(rows) == 0
    moved = [(0.0, dict(rows[1][1])), (1.0, dict(rows[1][1], coarse_i=5, coarse_q=3)),
             (2.0, dict(rows[1][1], coarse_i=5, coarse_q=3, fine=40)), (3.0, dict(rows[1][1], coarse_i=4, coarse_q=4))]
    assert quad.coarse_moves(rows[:1] + moved) == 2


def test_stop_line_sits_above_the_undefined_level():
    assert quad.stop_line(0.7) == "stop when v(x_done) > 0.5250"
    deck = "\n".join(quad.bridges(0.7, {"clock": "clki", "det": "det"}, "logic.vvp", ["finei5"]))
    assert "out_undef=0.3500" in deck
    assert "Rdrive_done x_done 0 1meg" in deck
    assert "Rdrive_finei5 x_finei5 finei5 100" in deck


def test_bridges_sense_in_port_order_and_ground_what_the_deck_lacks():
    deck = quad.bridges(0.7, {"clock": "clki", "det": "det", "togi": "togi"}, "logic.vvp", [])
    assert deck[0] == "asense [0 0 0 togi 0 0 det clki] [d_togqb d_togib d_togq d_togi d_detq d_deti d_det d_clock] sense"


def test_logic_ports_fit_the_icarus_shim():
    text = quad.BENCH_RTL.read_text()
    widths = [int(high) + 1 for high in re.findall(r"(?m)^\s*(?:input|output)\s+wire\s+\[(\d+):0\]", text)]
    assert widths and max(widths) <= 32
    for direction, bits in (("input", quad.INPUT_BITS), ("output", quad.OUTPUT_BITS)):
        count = sum(int(high) + 1 for high in re.findall(rf"(?m)^\s*{direction}\s+wire\s+\[(\d+):0\]", text))
        count += len(re.findall(rf"(?m)^\s*{direction}\s+wire\s+\w+\s*,?\s*$", text))
        assert count == len(bits), direction


def test_logic_stops_after_tracking_and_on_failure(tmp_path):
    image = tmp_path / "quad_bench_tb.vvp"
    sources = [quad.ROOT / "tests" / "cases" / "quad_bench_tb.sv", *quad.logic_sources()]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(quad.ROOT / "rtl"), "-s", "quad_bench_tb", "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    assert "PASS" in ran.stdout and "FAIL" not in ran.stdout, ran.stdout[-2000:]


def test_code_changes_keep_the_last_row_of_each_instant():
    rows = quad.code_log((CASES / "quad_bench_new_log.txt").read_text())
    changes = quad.code_changes(rows)
    assert [row[0] for row in changes] == pytest.approx([0.0, 0.6e-9, 18.6e-9, 66.6e-9])
    assert changes[2][1]["fine"] == 40
    assert quad.code_changes(rows[::-1])[2][1]["fine"] == 48


def test_seed_table_reads_the_bench_and_lists_each_miss():
    found = quad_seeds.figures((CASES / "quad_seeds_stdout.txt").read_text())
    assert found == {"spacings_ps": "-0.412 +0.388 -0.071 +0.095", "error_ps": "0.977", "duty_codes": "35 29",
                     "cpu_s": "1611.2"}
    assert quad_seeds.verdict(0, found, "") == "pass"
    assert quad_seeds.verdict(0, dict(found, error_ps="3.214"), "").startswith("error_ps 3.214 above 3")
    assert quad_seeds.verdict(0, dict(found, error_ps="nan"), "").startswith("error_ps nan above")
    assert "unreadable" in quad_seeds.verdict(0, dict(found, error_ps="x"), "")
    missing = dict(found)
    del missing["duty_codes"]
    assert quad_seeds.verdict(0, missing, "") == "bench printed no duty_codes"
    assert quad_seeds.verdict(1, found, "QuadError: the logic printed no codes").startswith("bench failed (exit 1)")


def ramp_record(offset_v, flip_back=None, start_v=-6e-3, stop_v=6e-3, dither_v=0.0):
    """A 2 GHz comparator on a rising ramp: DET high from the first edge whose input exceeds offset_v,
    held until the next edge, with an optional second turn back to low at flip_back, and decisions that
    alternate while the input lies within dither_v of offset_v."""
    time_axis = numpy.arange(0, 30e-9, 5e-12)
    ramp = numpy.clip(start_v + (stop_v - start_v) * (time_axis - 2e-9) / 26e-9, start_v, stop_v)
    clock = numpy.where((time_axis % 500e-12) < 250e-12, 0.7, 0.0)
    det = numpy.zeros_like(time_axis)
    state = 0.0
    for index in range(1, time_axis.size):
        if clock[index] > 0.35 >= clock[index - 1]:
            state = 0.7 if ramp[index] > offset_v else 0.0
            if abs(ramp[index] - offset_v) < dither_v:
                state = 0.7 * (int(round(time_axis[index] / 500e-12)) % 2)
            if flip_back is not None and ramp[index] > flip_back:
                state = 0.0
        det[index] = state
    return time_axis, ramp, det, clock


@pytest.mark.parametrize("offset_v", [1.3e-3, -2.1e-3])
def test_ramp_offset_finds_a_known_offset(offset_v):
    found = quad.ramp_offset(*ramp_record(offset_v), 0.7)
    assert found == pytest.approx(offset_v, abs=0.15e-3)


@pytest.mark.parametrize("offset_v", [0.9e-3, -1.4e-3])
def test_ramp_offset_takes_the_middle_of_a_narrow_dither(offset_v):
    time_axis, ramp, det, clock = ramp_record(offset_v, dither_v=0.35e-3)
    decided = det[numpy.flatnonzero(numpy.diff((clock > 0.35).astype(int)) == 1)]
    assert numpy.count_nonzero(numpy.diff((decided > 0.35).astype(int))) > 1
    assert quad.ramp_offset(time_axis, ramp, det, clock, 0.7) == pytest.approx(offset_v, abs=0.15e-3)


def test_ramp_offset_fails_on_a_wide_dither():
    with pytest.raises(MeasurementError):
        quad.ramp_offset(*ramp_record(0.0, dither_v=1.5e-3), 0.7)


def test_ramp_offset_fails_outside_the_ramp_on_a_second_turn_and_on_too_few_decisions():
    with pytest.raises(MeasurementError):
        quad.ramp_offset(*ramp_record(-5.95e-3), 0.7)
    with pytest.raises(MeasurementError):
        quad.ramp_offset(*ramp_record(7e-3), 0.7)
    with pytest.raises(MeasurementError):
        quad.ramp_offset(*ramp_record(0.0, flip_back=3e-3), 0.7)
    time_axis, ramp, det, clock = ramp_record(0.0)
    with pytest.raises(MeasurementError):
        quad.ramp_offset(time_axis[:600], ramp[:600], det[:600], clock[:600], 0.7)
