import re

import numpy
import pytest

from benches.blocks import clock_path, duty, qbuf, quad_detector
from benches.blocks.qbuf import MeasurementError
from lane import levels
from simulation import kit, mismatch

PS = 1e-12
UI = 125 * PS


def turn_offs(periods, offsets=(0, 0, 0, 0), start=300 * PS):
    """Slice k turns off at start + k UI + offsets[k] in every period."""
    return [numpy.array([start + n * 4 * UI + k * UI + offsets[k] for n in range(periods)]) for k in range(4)]


# spacings and spacing error

def test_spacings_of_a_late_q():
    rows = clock_path.spacings(turn_offs(4, (0, 3 * PS, 0, 0)))
    assert rows.shape == (3, 4)
    assert rows[0] == pytest.approx([128 * PS, 122 * PS, 125 * PS, 125 * PS])
    assert quad_detector.spacing_error(rows) == pytest.approx(3 * PS)


def test_spacing_error_sign_follows_q():
    early = clock_path.spacings(turn_offs(3, (0, -2 * PS, 0, 0)))
    assert quad_detector.spacing_error(early) == pytest.approx(-2 * PS)


def test_spacings_need_two_periods_and_every_slice():
    with pytest.raises(MeasurementError):
        clock_path.spacings(turn_offs(1))
    edges = turn_offs(3)
    edges[2] = numpy.array([])
    with pytest.raises(MeasurementError):
        clock_path.spacings(edges)


@pytest.mark.parametrize("rows", [numpy.zeros((0, 4)), numpy.zeros((3, 3)), numpy.zeros(4)])
def test_spacing_error_rejects_bad_shapes(rows):
    with pytest.raises(MeasurementError):
        quad_detector.spacing_error(rows)


def test_turn_off_times_fail_without_an_edge():
    time_axis = numpy.arange(0, 1000) * PS
    with pytest.raises(MeasurementError):
        clock_path.turn_off_times(time_axis, numpy.full(time_axis.size, 0.7), 0.7, 0, 1e-9)


# detector line

def test_detector_line_gain_and_nulls_in_either_order():
    gain = 5.5e-3 / PS
    points = [(0.1 * PS, gain * 0.3 * PS), (2.1 * PS, gain * 2.3 * PS), (-1.9 * PS, gain * -1.7 * PS)]
    for ordered in (points, points[::-1]):
        found, nulls, _ = quad_detector.detector_line(ordered)
        assert found == pytest.approx(gain)
        assert [null / PS for null in nulls] == pytest.approx([-0.2] * 3)


def test_detector_line_rejects_a_reversed_sign_and_a_single_point():
    with pytest.raises(MeasurementError):
        quad_detector.detector_line([(-2 * PS, 0.01), (2 * PS, -0.01)])
    with pytest.raises(MeasurementError):
        quad_detector.detector_line([(0.0, 0.0)])


def test_window_mean_of_a_square_is_its_duty():
    time_axis = numpy.arange(0, 2001) * 0.5 * PS
    wave = numpy.where((time_axis % (250 * PS)) < 100 * PS, 0.7, 0.0)
    assert quad_detector.window_mean(time_axis, wave, 0, 1e-9) == pytest.approx(0.28, abs=2e-3)
    with pytest.raises(MeasurementError):
        quad_detector.window_mean(time_axis, wave, 2e-9, 3e-9)


# duty

def test_duty_errors_read_ib_and_qb_against_half_a_period():
    i_error, q_error = duty.duty_errors(turn_offs(4, (0, 0, 1 * PS, -0.5 * PS)))
    assert i_error == pytest.approx(1 * PS)
    assert q_error == pytest.approx(-0.5 * PS)


def test_duty_sigma_and_garbage():
    assert duty.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    with pytest.raises(MeasurementError):
        duty.sigma([1.0])
    with pytest.raises(MeasurementError):
        duty.sigma([1.0, float("nan")])


# sampled-edge table

def test_bit_weight_curve_rebuilds_a_compressed_bank():
    def delay(code):
        return 0.3 * PS * code - 0.0004 * PS * code ** 2
    samples = {code: 50 * PS + delay(code) for code in qbuf.EDGE_FINE_CODES}
    curve, residual = qbuf.bit_weight_curve(samples)
    assert len(curve) == 64
    assert curve[0] == 0
    assert [value / PS for value in curve] == pytest.approx([delay(code) / PS for code in range(64)], abs=0.05)
    assert residual < 0.05 * PS


def test_bit_weight_curve_needs_every_bit():
    samples = {code: code * PS for code in (0, 1, 2, 4, 8, 16, 63)}
    with pytest.raises(MeasurementError):
        qbuf.bit_weight_curve(samples)


def test_path_delays_and_edge_figures():
    fine, coarse = qbuf.edge_schedule()
    schedule = fine + coarse
    period = qbuf.PERIOD
    starts = [(qbuf.EDGE_WARMUP_PERIODS + qbuf.EDGE_HOLD_PERIODS * index) * period + qbuf.EDGE_CODE_CHANGE
              for index in range(len(schedule))]

    def i_delay(code, cells):
        return 60 * PS + 0.25 * PS * code + 3 * PS * cells

    edges = [[] for _ in range(4)]
    references = qbuf.bench_falls()
    extra = [0, 0.4 * PS, -0.2 * PS, 0.1 * PS]
    for start, (fine_code, cells_i, cells_q) in zip(starts, schedule):
        delays = [i_delay(fine_code, cells_i), i_delay(63 - fine_code, cells_q)]
        for k in range(4):
            base = references[k] + period * numpy.ceil((start - references[k]) / period)
            for repeat in range(2):
                edges[k].append(base + repeat * period + delays[k % 2] + extra[k])
    edges = [numpy.array(sorted(values)) for values in edges]
    table = qbuf.path_delays(edges, starts)
    figures = qbuf.edge_figures(table, len(fine))
    assert figures["fine_ps"][63] == pytest.approx(63 * 0.25, abs=1e-3)
    assert figures["coarse_ps"] == pytest.approx([3 * cells for cells in range(9)], abs=1e-3)
    assert figures["path_skew_ps"] == pytest.approx([0, 0.4, -0.2, 0.1], abs=1e-3)
    assert len(schedule) == 10
    with pytest.raises(MeasurementError):
        qbuf.edge_figures(table[:-1], len(fine))


def test_coarse_curve_fills_in_a_compressed_row_of_cells():
    def delay(cells):
        return 4.0 * cells - 0.05 * cells ** 2 + 70.0
    curve, residual = qbuf.coarse_curve({cells: delay(cells) for cells in (4, 8, 0, 6, 2)})
    assert curve == pytest.approx([delay(cells) - delay(0) for cells in range(9)], abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)
    bent = {cells: delay(cells) for cells in (0, 2, 4, 6, 8)}
    bent[6] += 0.5
    assert qbuf.coarse_curve(bent)[1] > 0.2
    with pytest.raises(MeasurementError):
        qbuf.coarse_curve({cells: delay(cells) for cells in (0, 8)})


@pytest.mark.parametrize("corner, step", [("tt", "2p"), ("ss_hot", "2p"), ("ff_cold", "1p"), ("ss_cold", "1p")])
def test_sampled_edge_deck_keeps_a_fine_step_where_the_edges_are_fastest(monkeypatch, tmp_path, corner, step):
    decks = []

    def run(deck, folder, name, timeout_s=3600, expect=()):
        decks.append(deck)
        raise kit.SimulationError("deck written")

    monkeypatch.setattr(qbuf.kit, "run", run)
    context = kit.Context(kit.Corner(corner, "tt", 0.7, 25.0, ()), "* header\n", kit.cell_netlist(), tmp_path, False)
    with pytest.raises(kit.SimulationError):
        qbuf.sampled_edge_table(context, tmp_path)
    tran = next(line for line in decks[0].splitlines() if line.startswith(".tran"))
    assert tran.split()[1] == step and tran.split()[-1] == step


def test_coarse_curve_from_the_table_cells_and_the_middle():
    def delay(cells):
        return 4.0 * cells - 0.05 * cells ** 2 + 70.0
    points = {cells: delay(cells) for cells in qbuf.EDGE_COARSE_CELLS + [qbuf.CENTER_COARSE]}
    assert len(points) == 3
    curve, residual = qbuf.coarse_curve(points)
    assert curve == pytest.approx([delay(cells) - delay(0) for cells in range(9)], abs=1e-9)
    assert curve[8] == pytest.approx(28.8)
    assert residual == pytest.approx(0.0, abs=1e-9)


# codes and lane wiring

def test_code_levels_put_q_on_the_complement():
    value = clock_path.code_levels(5, 3, 8)
    assert [value[f"finei{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [value[f"fineq{bit}"] for bit in range(6)] == [0, 1, 0, 1, 1, 1]
    assert [value[f"coarsei{cell}"] for cell in range(8)] == [1, 1, 1, 0, 0, 0, 0, 0]
    assert all(value[f"coarseq{cell}"] for cell in range(8))
    with pytest.raises(ValueError):
        clock_path.code_levels(64, 4, 4)


def test_lane_holds_the_detector_with_its_ports():
    ports = levels.lane_ports()
    assert ["DETCAL", "DETFAST", "DTRIM5", "DTRIM4", "DTRIM3", "DTRIM2", "DTRIM1", "DTRIM0"] == \
        ports[ports.index("DETCAL"):ports.index("DETCAL") + 8]
    assert "DET" in ports
    text = levels.lane_text()
    assert "xdet CKTAP0 CKTAP2 CKTAP1 CKTAP3 DETCAL DETFAST AVGP AVGN AVGCM VDD VSS quad_detector" in text
    assert "Cdet_" not in text
    paths = mismatch.device_paths(kit.cell_netlist() + levels.slice_text() + text, "lane", "xlane")
    assert "xlane.xdet.nna1" in paths and "xlane.xdetcmp.nsp" in paths


def test_detector_gates_take_the_earlier_phase_on_pin_a():
    cell = (kit.ROOT / "lane" / "quad_detector.sp").read_text()
    assert "Nna1 X1 CKI sa1" in cell and "Nnb1 sa1 CKQ VSS" in cell
    assert "Nna2 X2 CKQ sa2" in cell and "Nnb2 sa2 CKIB VSS" in cell


def test_ripple_leaves_out_the_settling_slope():
    time_axis = numpy.arange(0, 1001) * PS
    ripple = 0.1e-3 * numpy.cos(2 * numpy.pi * 4e9 * time_axis)
    assert quad_detector.detrended_span(time_axis, ripple + 0.5e-3 * time_axis / 1e-9) == pytest.approx(0.2e-3, rel=0.02)
    with pytest.raises(MeasurementError):
        quad_detector.detrended_span(time_axis[:2], ripple[:2])


# settling fit

def test_settled_value_of_known_exponentials_either_way():
    centres = numpy.arange(8e-9, 30e-9, 0.5e-9)
    means = 4e-3 - 3e-3 * numpy.exp(-(centres - centres[0]) / 7.5e-9)
    final, tau = quad_detector.settled_value(centres, means)
    assert final == pytest.approx(4e-3, abs=2e-6) and tau == pytest.approx(7.5e-9, abs=0.06e-9)
    # the last mean alone is 0.16 mV short, so the fit must do better than the plain window
    assert abs(means[-1] - 4e-3) > 1e-4
    centres = numpy.arange(2e-9, 6e-9, 0.5e-9)
    falling = -2e-3 + 5e-3 * numpy.exp(-(centres - centres[0]) / 3e-9)
    final, tau = quad_detector.settled_value(centres, falling)
    assert final == pytest.approx(-2e-3, abs=2e-5) and tau == pytest.approx(3e-9, abs=0.06e-9)


def test_ideal_clock_run_settles_a_slow_averager_by_its_fit():
    """A quiet averager with an 8 ns pole, 3 mV short at the start, over the ideal-clock runs' span."""
    period = 500e-12
    time_axis = numpy.arange(0.0, quad_detector.IDEAL_STOP + 1e-12, 2e-12)
    wave = 6e-3 - 3e-3 * numpy.exp(-time_axis / 8e-9) + 0.2e-3 * numpy.sin(2 * numpy.pi * time_axis / period)
    centres, means = quad_detector.period_means(time_axis, wave, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means)
    assert final == pytest.approx(6e-3, abs=5e-6) and tau == pytest.approx(8e-9, abs=0.1e-9)
    assert abs(means[-1] - 6e-3) > 0.2e-3


def test_settled_start_takes_the_last_periods():
    """Averagers started at their final value leave only ripple and a trace of settling to fit."""
    period = 500e-12
    time_axis = numpy.arange(0.0, quad_detector.IDEAL_STOP + 1e-12, 2e-12)
    wave = 6e-3 + 2e-6 * numpy.exp(-time_axis / 5e-9) + 0.05e-3 * numpy.sin(2 * numpy.pi * time_axis / (2 * period))
    centres, means = quad_detector.period_means(time_axis, wave, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means)
    assert final == pytest.approx(6e-3, abs=5e-6) and numpy.isnan(tau)
    # settled before the first mean, from far off
    fast = 6e-3 - 4e-3 * numpy.exp(-time_axis / 0.3e-9)
    centres, means = quad_detector.period_means(time_axis, fast, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means)
    assert final == pytest.approx(6e-3, abs=5e-6) and numpy.isnan(tau)
    # a real settling well above the ripple still goes through the fit
    slow = wave - 3e-3 * numpy.exp(-time_axis / 8e-9)
    centres, means = quad_detector.period_means(time_axis, slow, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means)
    assert final == pytest.approx(6e-3, abs=2e-5) and tau == pytest.approx(8e-9, rel=0.05)


def test_settled_value_fails_on_a_drift_beyond_its_grid():
    centres = numpy.arange(8e-9, 20e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        quad_detector.settled_value(centres, 4e-3 - 3e-3 * numpy.exp(-(centres - centres[0]) / 60e-9))


def test_settled_value_fails_on_too_few_or_garbled_means():
    with pytest.raises(MeasurementError):
        quad_detector.settled_value([1e-9, 2e-9], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        quad_detector.settled_value([1e-9, 2e-9, 3e-9], [0.0, numpy.nan, 1.0])
    with pytest.raises(MeasurementError):
        quad_detector.settled_value([1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.0, 0.0, 1.0])


def test_period_means_of_a_square_are_its_duty():
    time_axis = numpy.arange(0, 3e-9, 1e-12)
    wave = numpy.where((time_axis % 500e-12) < 125e-12, 1.0, 0.0)
    centres, means = quad_detector.period_means(time_axis, wave, 0.0, 2.5e-9)
    assert centres[0] == pytest.approx(250e-12)
    assert means == pytest.approx(0.25, abs=0.01)
    with pytest.raises(MeasurementError):
        quad_detector.period_means(time_axis, wave, 0.0, 1e-9)


def test_ideal_clock_deck_keeps_the_quiet_averager_and_delays_q():
    context = kit.Context.create("tt", None)
    text = quad_detector.ideal_clock_deck(clock_path.cell_context(context), 2.0)
    assert "Vdetfast detfast 0 {0*vdd}" in text
    assert "xdet cki ckib ckq ckqb detcal detfast avgp avgn avgcm vdd 0 quad_detector" in text
    delays = dict(re.findall(r"(?m)^V(ck\w+) \w+ 0 PULSE\(0 \{vdd\} ([0-9.]+)p", text))
    assert float(delays["ckq"]) - float(delays["cki"]) == pytest.approx(127.0)
    assert float(delays["ckqb"]) - float(delays["ckib"]) == pytest.approx(127.0)
