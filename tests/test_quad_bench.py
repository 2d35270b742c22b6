import argparse
import re
import subprocess

import numpy
import pytest

from benches import quad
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


def test_code_log_reads_every_change_and_fails_on_none():
    log = ("noise\nquad_bench codes at 2000 ps fine 32 coarse_i 4 coarse_q 4 failed 0\n"
           "quad_bench codes at 18000 ps fine 48 coarse_i 4 coarse_q 4 failed 0\n")
    rows = quad.code_log(log)
    assert rows[-1] == (pytest.approx(18e-9), 48, 4, 4, 0)
    with pytest.raises(quad.QuadError):
        quad.code_log("ngspice said nothing")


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


def test_stop_line_sits_above_the_undefined_level():
    assert quad.stop_line(0.7) == "stop when v(x_done) > 0.5250"
    deck = "\n".join(quad.bridges(0.7, "clki", "logic.vvp", ["finei5"]))
    assert "out_undef=0.3500" in deck
    assert "Rdrive_done x_done 0 1meg" in deck
    assert "Rdrive_finei5 x_finei5 finei5 100" in deck


def test_logic_ports_fit_the_icarus_shim():
    text = (quad.ROOT / "benches" / "rtl" / "quad_bench.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"(?m)^\s*(?:input|output)\s+wire\s+\[(\d+):0\]", text)]
    assert widths and max(widths) <= 32
    outputs = sum(int(high) + 1 for high in re.findall(r"(?m)^\s*output\s+wire\s+\[(\d+):0\]", text))
    outputs += len(re.findall(r"(?m)^\s*output\s+wire\s+\w+\s*,?\s*$", text))
    assert outputs == len(quad.OUTPUT_BITS)


def test_logic_stops_after_tracking_and_on_failure(tmp_path):
    image = tmp_path / "quad_bench_tb.vvp"
    sources = [quad.ROOT / "tests" / "cases" / "quad_bench_tb.sv", *quad.RTL]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    assert "PASS" in ran.stdout and "FAIL" not in ran.stdout, ran.stdout[-2000:]


def test_code_changes_keep_the_last_row_of_each_instant():
    rows = [(0.6e-9, 32, 0, 0, 0), (0.6e-9, 32, 4, 4, 0), (28.6e-9, 48, 4, 4, 0), (36.6e-9, 56, 4, 4, 0)]
    assert quad.code_changes(rows) == [rows[1], rows[2], rows[3]]
    assert quad.code_changes(rows[::-1]) == [rows[0], rows[2], rows[3]]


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
