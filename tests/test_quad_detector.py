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
    # Q alone moves half of the parity's high time
    assert quad_detector.spacing_error(rows) == pytest.approx(1.5 * PS)
    both = clock_path.spacings(turn_offs(4, (0, 3 * PS, 0, 3 * PS)))
    assert quad_detector.spacing_error(both) == pytest.approx(3 * PS)


def test_spacing_error_sign_follows_q():
    early = clock_path.spacings(turn_offs(3, (0, -2 * PS, 0, -2 * PS)))
    assert quad_detector.spacing_error(early) == pytest.approx(-2 * PS)


def test_pair_errors_read_each_pair_on_its_own():
    errors = quad_detector.pair_errors(clock_path.spacings(turn_offs(4, (0, 1 * PS, 2 * PS, -0.5 * PS))))
    assert errors["duty_i"] == pytest.approx(2 * PS)
    assert errors["duty_q"] == pytest.approx(-1.5 * PS)
    # ((126 - 126) + (122.5 - 125.5)) / 4
    assert errors["fine"] == pytest.approx(-0.75 * PS)
    # a symmetric duty step leaves the fine pair alone
    assert quad_detector.pair_errors(clock_path.spacings(turn_offs(4, (0, 1 * PS, 0, -1 * PS))))["fine"] == \
        pytest.approx(0.0, abs=1e-18)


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
    for name in ["DETCLR", "CHOP", "DTRIMI0", "DTRIMQ5", "DETI", "DETQ", "TOGI", "TOGQ", "TOGIB", "TOGQB"]:
        assert name in ports
    text = levels.lane_text()
    assert ("xdet CKTAP0 CKTAP2 CKTAP1 CKTAP3 DETCLR CHOP DETCAL DETFAST AVGP AVGN AVGIP AVGIN AVGQP AVGQN AVGCM\n"
            "+ TOGI TOGQ TOGIB TOGQB VDD VSS quad_detector") in text
    clocks = {line.split()[0]: line.split()[5] for line in text.splitlines() if line.startswith("xdetcmp")}
    assert clocks == {"xdetcmp": "CMPCK0", "xdetcmpi": "CMPCK1", "xdetcmpq": "CMPCK2"}
    for out in ["DET", "DETI", "DETQ", "TOGI", "TOGQ", "TOGIB", "TOGQB"]:
        assert f"Cflop_{out.lower()} {out} VSS" in text
    paths = mismatch.device_paths(kit.cell_netlist() + levels.slice_text() + text, "lane", "xlane")
    assert "xlane.xdet.nxin1" in paths and "xlane.xdetcmpi.nsp" in paths and "xlane.xdetcmpq.nsp" in paths


def test_clock_path_draws_all_three_detector_comparators():
    paths = clock_path.lane_paths()
    assert paths["xdetcmpi"] == ("strongarm", "xlane.xdetcmpi") and paths["xdetcmpq"] == ("strongarm", "xlane.xdetcmpq")
    body = "\n".join(clock_path.deck(0.0, [(32, 4, 4)], dtrim=(3, -2, 0), chop=1))
    assert "Vchop chop 0 {1*vdd}" in body and "Vdetclr detclr 0 {0*vdd}" in body
    assert "xdetcmpi avgip avgin avgcm avgcm cmp1 0 0 0 0 0 vdd 0 deti detin" in body
    assert "xdetcmp avgfp avgfn avgcm avgcm cmp0 0 vdd 0 0 0 vdd vdd det detn" in body
    with pytest.raises(ValueError):
        clock_path.deck(0.0, [(32, 4, 4)], dtrim=(1, 2))


def test_each_product_takes_the_phase_that_starts_its_high_time_on_pin_a():
    cell = (kit.ROOT / "lane" / "quad_detector.sp").read_text()
    assert "Nxin1 gx_i tq_i " in cell and "Nnin1 gn_i tq_ib " in cell
    assert "Nxqn1 gx_q tq_q " in cell and "Nnqn1 gn_q tq_qb " in cell
    assert "Nxfn1 fp gx_i " in cell and "Nnfn1 fn gx_q " in cell


def test_toggles_start_cleared_and_the_clear_held_or_released():
    held = quad_detector.initial_conditions(0.7, cleared=True)
    released = quad_detector.initial_conditions(0.7, cleared=False)
    for slot in quad_detector.TOGGLES:
        assert f"v(xdet.c_{slot})=0.7000" in held and f"v(xdet.tq_{slot})=0.0000" in held
    assert "v(xdet.rst)=0.7000" in held and "v(xdet.rst)=0.0000" in released
    values = dict(item.split("=") for item in quad_detector.initial_conditions(
        0.7, differential={"fine": 0.01, "duty_i": -0.004, "duty_q": 0.0}, common=0.34).split()[1:])
    assert float(values["v(xdet.f3p)"]) == pytest.approx(0.345) and float(values["v(xdet.i4n)"]) == pytest.approx(0.342)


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
    final, _, slow = quad_detector.settled_two_poles(centres, means)
    assert final == pytest.approx(6e-3, abs=10e-6) and 5e-9 < slow < 15e-9
    assert abs(means[-1] - 6e-3) > 0.05e-3


def hump(time_axis, final, height, slow, fast):
    """A held start at the wrong common mode: the differential leaves its final value and comes back."""
    return final + height * (numpy.exp(-time_axis / slow) - numpy.exp(-time_axis / fast))


def test_two_poles_read_the_duty_hump_at_ss_hot():
    """Duty I at ss_hot from a held start: up by about 4 mV near 6 ns, back with the 7.8 ns pole."""
    period = 500e-12
    time_axis = numpy.arange(0.0, quad_detector.IDEAL_STOP + 1e-12, 2e-12)
    wave = hump(time_axis, 3.4e-3, 8e-3, 7.8e-9, 2.5e-9) + 0.1e-3 * numpy.sin(2 * numpy.pi * time_axis / period)
    centres, means = quad_detector.period_means(time_axis, wave, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, _, slow = quad_detector.settled_two_poles(centres, means)
    assert final == pytest.approx(3.4e-3, abs=20e-6) and slow == pytest.approx(7.8e-9, rel=0.1)
    # the last periods are still 0.17 mV off, and the same hump falling instead reads as well
    assert abs(numpy.mean(means[-4:]) - 3.4e-3) > 0.1e-3
    centres, means = quad_detector.period_means(time_axis, 2 * 3.4e-3 - wave, quad_detector.IDEAL_FIT_START,
                                                quad_detector.IDEAL_STOP)
    assert quad_detector.settled_two_poles(centres, means)[0] == pytest.approx(3.4e-3, abs=20e-6)
    # twice the hump moves nothing but the fitted heights
    centres, means = quad_detector.period_means(time_axis, hump(time_axis, 3.4e-3, 16e-3, 7.8e-9, 2.5e-9),
                                                quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    assert quad_detector.settled_two_poles(centres, means)[0] == pytest.approx(3.4e-3, abs=20e-6)


def test_two_poles_fixed_from_a_longer_run_read_a_short_one():
    """The path run's 13 ns after the release at ss_hot: a 1 mV kick from the release and a 0.8 mV step,
    through the poles that the ideal-clock runs found."""
    centres = numpy.arange(2.95e-9, 14e-9, 0.5e-9)
    offset = centres - 1.2e-9
    means = -1.28e-3 + 3e-3 * (numpy.exp(-offset / 7e-9) - numpy.exp(-offset / 2.8e-9)) + 0.8e-3 * ladder_step(offset, 7e-9, 2.8e-9)
    final, fast, slow = quad_detector.settled_two_poles(centres, means, poles=(2.8e-9, 7e-9))
    assert final == pytest.approx(-1.28e-3, abs=2e-6) and (fast, slow) == (2.8e-9, 7e-9)
    assert abs(means[-1] + 1.28e-3) > 0.5e-3
    for poles in [(7e-9, 2.8e-9), (0.0, 7e-9), (2.8e-9, numpy.nan)]:
        with pytest.raises(MeasurementError):
            quad_detector.settled_two_poles(centres, means, poles=poles)


def test_two_poles_fall_back_to_one_under_a_slow_drift():
    """The fine pair at ff_cold: nearly settled by 8 ns but for the 4 uV/ns drift of cmavg, which drives
    the slow pole to the grid's edge. The final value is read where the drift line ends."""
    centres = numpy.arange(8.25e-9, 30e-9, 0.5e-9)
    means = -8.6e-3 - 0.3e-3 * numpy.exp(-(centres - 8e-9) / 2.8e-9) + 4e3 * (centres - 30e-9)
    final, fast, slow = quad_detector.settled_two_poles(centres, means)
    assert final == pytest.approx(-8.6e-3, abs=30e-6) and numpy.isnan(slow) and 1e-9 < fast < 20e-9
    # a larger settling under the same drift keeps both poles
    means = -8.6e-3 - 4e-3 * numpy.exp(-(centres - 8e-9) / 2.8e-9) + 4e3 * (centres - 30e-9)
    final, fast, slow = quad_detector.settled_two_poles(centres, means)
    assert final == pytest.approx(-8.6e-3, abs=30e-6) and fast == pytest.approx(2.8e-9, rel=0.1)


def test_two_poles_take_the_last_periods_of_a_settled_start():
    period = 500e-12
    time_axis = numpy.arange(0.0, quad_detector.IDEAL_STOP + 1e-12, 2e-12)
    wave = -2.6e-3 + 2e-6 * numpy.exp(-time_axis / 5e-9) + 0.05e-3 * numpy.sin(2 * numpy.pi * time_axis / (2 * period))
    centres, means = quad_detector.period_means(time_axis, wave, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, _, slow = quad_detector.settled_two_poles(centres, means, ripple=0.1e-3)
    assert final == pytest.approx(-2.6e-3, abs=5e-6) and numpy.isnan(slow)
    # without a stated ripple the fit's own residuals set it
    final, _, slow = quad_detector.settled_two_poles(centres, means)
    assert final == pytest.approx(-2.6e-3, abs=5e-6)


def test_two_poles_fail_on_too_few_garbled_or_endless_means():
    centres = numpy.arange(6, 30) * 1e-9
    with pytest.raises(MeasurementError):
        quad_detector.settled_two_poles(centres[:5], numpy.zeros(5))
    garbled = numpy.zeros(centres.size)
    garbled[7] = numpy.nan
    with pytest.raises(MeasurementError):
        quad_detector.settled_two_poles(centres, garbled)
    with pytest.raises(MeasurementError):
        quad_detector.settled_two_poles(centres, numpy.zeros(centres.size - 1))
    with pytest.raises(MeasurementError):
        quad_detector.settled_two_poles(centres, numpy.zeros(centres.size), ripple=-1.0)
    # a steady ramp is no settling: the slow pole runs to the grid's edge
    with pytest.raises(MeasurementError):
        quad_detector.settled_two_poles(centres, centres * 1e6)


def test_settled_value_fails_on_too_few_or_garbled_means():
    with pytest.raises(MeasurementError):
        quad_detector.settled_value([1e-9, 2e-9], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        quad_detector.settled_value([1e-9, 2e-9, 3e-9], [0.0, numpy.nan, 1.0])
    # a steady ramp is no settling: the best time constant is the grid's longest
    with pytest.raises(MeasurementError):
        quad_detector.settled_value(numpy.arange(1, 11) * 1e-9, numpy.arange(10) * 1e-3)
    with pytest.raises(MeasurementError):
        quad_detector.settled_value([1e-9, 2e-9, 3e-9], [0.0, 0.1, 0.2], ripple=-1.0)


def test_settled_start_takes_the_last_periods():
    """Averagers started at their final value: only ripple and a trace of settling are left to fit."""
    period = 500e-12
    time_axis = numpy.arange(0.0, quad_detector.IDEAL_STOP + 1e-12, 2e-12)
    wave = 6e-3 + 2e-6 * numpy.exp(-time_axis / 5e-9) + 0.05e-3 * numpy.sin(2 * numpy.pi * time_axis / (2 * period))
    centres, means = quad_detector.period_means(time_axis, wave, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means, ripple=0.1e-3)
    assert final == pytest.approx(6e-3, abs=5e-6) and numpy.isnan(tau)
    # a real settling well above the ripple still goes through the fit
    slow = wave - 3e-3 * numpy.exp(-time_axis / 8e-9)
    centres, means = quad_detector.period_means(time_axis, slow, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means, ripple=0.1e-3)
    assert final == pytest.approx(6e-3, abs=2e-5) and tau == pytest.approx(8e-9, rel=0.05)


def test_products_nulls_sum_to_the_complements_delay():
    gain = 1.4e-3 / PS
    late = 3 * PS
    points = [(error, 0.35 + gain * error, 0.35 - gain * (error - late)) for error in (-2 * PS, 2 * PS)]
    for ordered in (points, points[::-1]):
        assert quad_detector.product_nulls(ordered, 0.35) / PS == pytest.approx(3.0)
    # both products shortened alike leave the sum alone
    short = [(error, 0.34 + gain * error, 0.34 - gain * error) for error in (-2 * PS, 2 * PS)]
    assert quad_detector.product_nulls(short, 0.35) / PS == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        quad_detector.product_nulls([(error, true, complement) for error, complement, true in points], 0.35)
    with pytest.raises(MeasurementError):
        quad_detector.product_nulls(points[:1], 0.35)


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
    assert ("xdet cki ckib ckq ckqb detclr chop detcal detfast avgfp avgfn avgip avgin avgqp avgqn avgcm "
            "togi togq togib togqb vdd 0 quad_detector") in text
    assert "Vdetclr detclr 0 PWL(0 {0*vdd})" in text and "Vchop chop 0 PWL(0 {0*vdd})" in text
    delays = dict(re.findall(r"(?m)^V(ck\w+) \w+ 0 PULSE\(0 \{vdd\} ([0-9.]+)p", text))
    assert float(delays["ckq"]) - float(delays["cki"]) == pytest.approx(127.0)
    assert float(delays["ckqb"]) - float(delays["ckib"]) == pytest.approx(127.0)


def test_ideal_clock_deck_flips_the_clear_and_chop_at_their_times():
    context = kit.Context.create("tt", None)
    text = quad_detector.ideal_clock_deck(clock_path.cell_context(context), 2.0, chop=1, clear=(28e-9, 30e-9),
                                          chop_flips=(29e-9,))
    assert "Vdetclr detclr 0 PWL(0 {0*vdd} 28000.0p {0*vdd} 28010.0p {1*vdd} 30000.0p {1*vdd} 30010.0p {0*vdd})" in text
    assert "Vchop chop 0 PWL(0 {1*vdd} 29000.0p {1*vdd} 29010.0p {0*vdd})" in text


def held_run(shift_mv=0.0, drift_mv=0.0, clear=(4e-9, 6e-9), sense=1):
    """A settling wave, its copy held flat over clear and then delayed by the clear's length, plus shift_mv
    after the release and a ramp of drift_mv over the clear."""
    time_axis = numpy.arange(0, 20e-9, 1e-12)
    settling = 10e-3 * (1 - numpy.exp(-time_axis / 3e-9)) + 1e-3 * numpy.sin(2 * numpy.pi * time_axis / 0.5e-9)
    begin, end = clear
    length = end - begin
    held = numpy.interp(time_axis - length, time_axis, settling)
    held[time_axis < begin] = settling[time_axis < begin]
    inside = (time_axis >= begin) & (time_axis < end)
    held[inside] = numpy.interp(begin, time_axis, settling) + drift_mv * 1e-3 * (time_axis[inside] - begin) / length
    held[time_axis >= end] += shift_mv * 1e-3
    return (time_axis, settling), (time_axis, sense * held)


def test_hold_error_is_zero_for_a_seamless_hold_and_reads_a_shift():
    reference, cleared = held_run()
    after, held = quad_detector.hold_error(reference, cleared, (4e-9, 6e-9))
    assert after < 2e-5 and held < 1.1e-3
    reference, cleared = held_run(shift_mv=0.5)
    assert quad_detector.hold_error(reference, cleared, (4e-9, 6e-9))[0] == pytest.approx(0.5e-3, abs=2e-5)


def test_hold_error_reads_the_drift_while_held_and_the_swapped_sense():
    # the held level is read half a period into the clear, an eighth of the way up this ramp
    reference, cleared = held_run(drift_mv=2.0)
    assert quad_detector.hold_error(reference, cleared, (4e-9, 6e-9))[1] == pytest.approx(1.75e-3, abs=0.05e-3)
    reference, cleared = held_run(shift_mv=0.3, sense=-1)
    assert quad_detector.hold_error(reference, cleared, (4e-9, 6e-9), sense=-1)[0] == pytest.approx(0.3e-3, abs=2e-5)
    assert quad_detector.hold_error(reference, cleared, (4e-9, 6e-9))[0] > 10e-3


def test_hold_error_fails_without_samples_in_the_clear():
    reference, cleared = held_run()
    short = (cleared[0][cleared[0] < 3e-9], cleared[1][cleared[0] < 3e-9])
    with pytest.raises(MeasurementError):
        quad_detector.hold_error(reference, short, (4e-9, 6e-9))


def test_ideal_clock_deck_starts_held_until_the_first_fall_of_qb():
    context = kit.Context.create("tt", None)
    text = quad_detector.ideal_clock_deck(clock_path.cell_context(context), 2.0)
    values = dict(item.split("=") for item in re.search(r"(?m)^\.ic (.*)$", text).group(1).split())
    assert float(values["v(xdet.rst)"]) == pytest.approx(0.7) and float(values["v(xdet.rstb)"]) == 0.0
    assert float(values["v(xdet.rm)"]) == 0.0


def test_duty_settling_at_ss_hot_reads_its_final_value():
    """The duty pairs at ss_hot from a held start: a 7.8 ns pole with 2 mV left at 8 ns and a trace of the
    ladder's next pole."""
    period = 500e-12
    time_axis = numpy.arange(0.0, quad_detector.IDEAL_STOP + 1e-12, 2e-12)
    wave = (-2.6e-3 - 2e-3 * numpy.exp(-(time_axis - 8e-9) / 7.8e-9) + 0.05e-3 * numpy.exp(-(time_axis - 8e-9) / 1.5e-9)
            + 0.1e-3 * numpy.sin(2 * numpy.pi * time_axis / period))
    centres, means = quad_detector.period_means(time_axis, wave, quad_detector.IDEAL_FIT_START, quad_detector.IDEAL_STOP)
    final, tau = quad_detector.settled_value(centres, means)
    assert final == pytest.approx(-2.6e-3, abs=0.1e-3) and 6e-9 < tau < 10e-9


def path_waves(offsets_ps, settling, vdd=0.7, stop=quad_detector.PATH_STOP):
    """Saved waves of a clock-path run: slice k falls at 300 ps + k UI + its offset every period, and each
    pair's averagers follow settling(time) by pair, split evenly about 0.33 V."""
    time_axis = numpy.arange(0.0, stop + 1e-12, 2e-12)
    waves = []
    for k, offset in enumerate(offsets_ps):
        fall = 300e-12 + k * UI + offset * PS
        phase = numpy.mod(time_axis - fall, 4 * UI)
        waves.append(vdd * numpy.clip(numpy.where(phase < 2 * UI, phase / 10e-12 - 2 * UI / 10e-12 + 1,
                                                  1 - (phase - 2 * UI) / 10e-12), 0, 1))
    for pair in quad_detector.PAIRS:
        waves += [0.4 + settling[pair](time_axis) / 2, 0.4 - settling[pair](time_axis) / 2]
    for pair in quad_detector.PAIRS:
        waves += [0.33 + settling[pair](time_axis) / 2, 0.33 - settling[pair](time_axis) / 2]
    return time_axis, waves


def ladder_step(time_axis, slow, fast):
    """What is left of a step through two poles: 1 at the start, flat there, then down to 0."""
    return (slow * numpy.exp(-time_axis / slow) - fast * numpy.exp(-time_axis / fast)) / (slow - fast)


@pytest.mark.parametrize("poles", [None, (2e-9, 7e-9), (2e-9, numpy.nan)])
def test_path_figures_read_the_settled_null_of_each_pair(poles):
    gains = {"fine": 6e9, "duty_i": 2.8e9, "duty_q": 2.8e9}
    figures = {pair: {"averager_gain": gain, "poles": poles} for pair, gain in gains.items()}
    release = quad_detector.PATH_RELEASE
    # Q late by 1 ps: the fine pair sees +0.5 ps and duty Q -1 ps; the pairs null at +0.3, +0.5 and -0.2 ps
    expected = {"fine": 0.5 - 0.3, "duty_i": 0.0 - 0.5, "duty_q": -1.0 + 0.2}
    settling = {pair: (lambda t, pair=pair: gains[pair] * expected[pair] * PS
                       + 1.5e-3 * ladder_step(numpy.maximum(t - release, 0), 7e-9, 2e-9)) for pair in quad_detector.PAIRS}
    time_axis, waves = path_waves([0.0, 1.0, 0.0, 0.0], settling)
    nulls, found = quad_detector.path_figures(time_axis, waves, 0.7, figures)
    assert found["fine"]["spacing_error"] == pytest.approx(0.5 * PS, abs=0.02 * PS)
    assert found["duty_q"]["spacing_error"] == pytest.approx(-1.0 * PS, abs=0.02 * PS)
    for pair, null in {"fine": 0.3, "duty_i": 0.5, "duty_q": -0.2}.items():
        assert nulls[pair] == pytest.approx(null * PS, abs=0.02 * PS)
        assert found[pair]["slow_pole"] == pytest.approx(7e-9, rel=0.2)
    # the last window alone would be 0.1 ps off on the duty pairs
    assert abs(found["duty_i"]["averager_input"] / 2.8e9 + 0.5 * PS) > 0.08 * PS


def test_path_figures_fail_on_a_missing_or_garbled_wave():
    figures = {pair: {"averager_gain": 3e9} for pair in quad_detector.PAIRS}
    settling = {pair: (lambda t: 1e-3 + 0 * t) for pair in quad_detector.PAIRS}
    time_axis, waves = path_waves([0.0, 0.0, 0.0, 0.0], settling)
    with pytest.raises(MeasurementError):
        quad_detector.path_figures(time_axis, waves[:-1], 0.7, figures)
    waves[11] = waves[11].copy()
    waves[11][-3000] = numpy.nan
    with pytest.raises(MeasurementError):
        quad_detector.path_figures(time_axis, waves, 0.7, figures)
    time_axis, waves = path_waves([0.0, 0.0, 0.0, 0.0], settling)
    waves[2] = numpy.zeros_like(waves[2])
    with pytest.raises(MeasurementError):
        quad_detector.path_figures(time_axis, waves, 0.7, figures)


def test_ideal_waves_fail_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(OSError):
        quad_detector.ideal_waves(tmp_path, "absent")
    (tmp_path / "short").mkdir()
    columns = len(quad_detector.IDEAL_COLUMNS) + 1
    numpy.savetxt(tmp_path / "short" / "ideal.txt", numpy.ones((5, 2 * columns)))
    with pytest.raises(kit.SimulationError):
        quad_detector.ideal_waves(tmp_path, "short")


def test_path_deck_starts_every_capacitor_where_the_clear_left_it(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, timeout_s=3600, expect=()):
        decks.append(deck)
        raise kit.SimulationError("deck written")

    monkeypatch.setattr(quad_detector.kit, "run", run)
    levels = {node: 0.29 + 0.001 * index for index, node in enumerate(quad_detector.STAGE_COLUMNS)}
    figures = {pair: {"averager_gain": 3e9, "null": 1e-12,
                      "held": {node: levels[f"v(xdet.{node})"] for node in quad_detector.STAGE_NODES[pair]}}
               for pair in quad_detector.PAIRS}
    context = kit.Context.create("tt", None)
    with pytest.raises(kit.SimulationError):
        quad_detector.path_null(clock_path.cell_context(context), tmp_path, figures)
    text = decks[0]
    values = dict(item.split("=") for item in re.search(r"(?m)^\.ic (.*)$", text).group(1).split())
    for column, level in levels.items():
        assert float(values[column]) == pytest.approx(level)
    assert "v(avgip)" not in values and float(values["v(xdet.rst)"]) == pytest.approx(0.7)
    release = quad_detector.PATH_RELEASE * 1e12
    assert f"Vdetclr detclr 0 PWL(0 {{1*vdd}} {release:.1f}p {{1*vdd}} {release + 10:.1f}p {{0*vdd}})" in text
    assert "Vchop chop 0 0" in text and len(re.findall(r"(?m)^Vdetclr ", text)) == 1


def test_fitted_ideal_clock_runs_end_held(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, timeout_s=3600, expect=()):
        decks.append(deck)
        raise kit.SimulationError("deck written")

    monkeypatch.setattr(quad_detector.kit, "run", run)
    context = kit.Context.create("tt", None)
    with pytest.raises(kit.SimulationError):
        quad_detector.ideal_clock_pairs(context, tmp_path)
    stop = quad_detector.IDEAL_STOP * 1e12
    assert f"Vdetclr detclr 0 PWL(0 {{0*vdd}} {stop:.1f}p {{0*vdd}} {stop + 10:.1f}p {{1*vdd}})" in decks[0]
    assert f".tran 2p {stop + quad_detector.IDEAL_HOLD * 1e12:.0f}p" in decks[0]
    with pytest.raises(kit.SimulationError):
        quad_detector.ideal_clock_pairs(context, tmp_path, stop=10e-9)
    assert "Vdetclr detclr 0 PWL(0 {0*vdd})" in decks[-1] and ".tran 2p 10000p" in decks[-1]


def test_held_errors_read_each_pair_on_the_short_run():
    settling = {pair: (lambda t: 0 * t) for pair in quad_detector.PAIRS}
    time_axis, waves = path_waves([0.0, 1.0, 0.0, -0.5], settling, stop=quad_detector.ERROR_STOP)
    errors = quad_detector.held_errors(time_axis, waves, 0.7)
    # spacings 126, 124, 124.5 and 125.5 ps
    assert errors["fine"] == pytest.approx(0.25 * PS, abs=0.02 * PS)
    assert errors["duty_i"] == pytest.approx(0.0, abs=0.02 * PS)
    assert errors["duty_q"] == pytest.approx(-1.5 * PS, abs=0.02 * PS)
    with pytest.raises(MeasurementError):
        quad_detector.held_errors(time_axis, waves[:-1], 0.7)
    waves[3] = numpy.zeros_like(waves[3])
    with pytest.raises(MeasurementError):
        quad_detector.held_errors(time_axis, waves, 0.7)
