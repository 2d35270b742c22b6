import math
import shutil

import pytest

from benches import quad_sweep
from benches.quad_sweep import SweepError
from simulation import kit

LADDER = {"resistors_ohm": [10e3, 30e3, 90e3], "capacitors_f": [130e-15, 43e-15, 14.4e-15]}


def pairs(gain=6.0, null=0.0, chopped=0.0, duty_gain=2.7):
    return {"fine": {"gain_mv_per_ps": gain, "null_ps": null - chopped, "fixed_null_ps": null, "chopped_ps": chopped},
            "duty_i": {"gain_mv_per_ps": duty_gain, "null_ps": 0.0, "fixed_null_ps": 0.0, "chopped_ps": 0.0},
            "duty_q": {"gain_mv_per_ps": duty_gain, "null_ps": 0.0, "fixed_null_ps": 0.0, "chopped_ps": 0.0}}


def tables(fine_step=0.1, cell=3.0, path=(0.0, 0.0, 0.0, 0.0), gain=6.0, null=0.0, chopped=0.0, duty_step=0.2):
    """One buffer's delay rising by fine_step a code and cell a coarse cell; each duty code above 32
    shortens the P-to-N spacing by duty_step."""
    duty = [duty_step * (32 - code) for code in range(64)]
    return {"fine_ps": [fine_step * code for code in range(64)], "coarse_ps": [cell * cells for cells in range(9)],
            "path_skew_ps": list(path), "duty_ps": {"i": duty, "q": list(duty)}, "pairs": pairs(gain, null, chopped)}


# spacings from the tables

def test_late_q_widens_the_i_to_q_spacing():
    # Q on 31 is 0.1 ps earlier than I on 32, so 2 ps of bench skew leaves 1.9 ps
    found = quad_sweep.deviations_ps(tables(), 2.0, 32, 4, 4)
    assert found == pytest.approx([1.9, -1.9, 1.9, -1.9])
    assert quad_sweep.pair_error_ps(found, "fine") == pytest.approx(1.9)
    assert quad_sweep.pair_error_ps(found, "duty_i") == pytest.approx(0.0)


def test_early_q_and_the_codes_move_the_other_way():
    fine = lambda *codes: quad_sweep.pair_error_ps(quad_sweep.deviations_ps(tables(), *codes), "fine")
    assert fine(-2.0, 32, 4, 4) == pytest.approx(-2.1)
    # one more cell on I and one fewer on Q pull Q 6 ps earlier against I
    assert fine(0.0, 32, 5, 3) == pytest.approx(-6.1)
    # F 42 puts I 1 ps later and Q 1 ps earlier
    assert fine(2.0, 42, 4, 4) == pytest.approx(-0.1)


def test_duty_codes_move_their_own_buffer_and_not_the_fine_pair():
    # duty I at 37 shortens I to Ib by 1 ps, I 0.5 ps later and Ib 0.5 ps earlier
    found = quad_sweep.deviations_ps(tables(), 0.1, 32, 4, 4, 37, 32)
    assert found == pytest.approx([-0.5, -0.5, 0.5, 0.5])
    assert quad_sweep.pair_error_ps(found, "duty_i") == pytest.approx(-1.0)
    assert quad_sweep.pair_error_ps(found, "duty_q") == pytest.approx(0.0)
    assert quad_sweep.pair_error_ps(found, "fine") == pytest.approx(0.0)
    # duty Q at 27 lengthens Q to Qb by 1 ps
    found = quad_sweep.deviations_ps(tables(), 0.1, 32, 4, 4, 32, 27)
    assert found == pytest.approx([-0.5, 0.5, 0.5, -0.5])
    assert quad_sweep.pair_error_ps(found, "duty_q") == pytest.approx(1.0)
    assert quad_sweep.pair_error_ps(found, "fine") == pytest.approx(0.0)


def test_path_skews_enter_each_spacing():
    # Ib 0.4 ps late: the I duty error, which the fine pair leaves alone
    found = quad_sweep.deviations_ps(tables(path=(0.0, 0.0, 0.4, 0.0)), 0.1, 32, 4, 4)
    assert found == pytest.approx([0.0, 0.4, -0.4, 0.0])
    assert quad_sweep.pair_error_ps(found, "fine") == pytest.approx(-0.2)
    assert quad_sweep.pair_error_ps(found, "duty_i") == pytest.approx(0.4)
    found = quad_sweep.deviations_ps(tables(path=(0.0, 0.0, 0.0, 0.6)), 0.1, 32, 4, 4)
    assert found == pytest.approx([0.0, 0.0, 0.6, -0.6])
    assert quad_sweep.pair_error_ps(found, "duty_q") == pytest.approx(0.6)
    with pytest.raises(SweepError):
        quad_sweep.pair_error_ps(found, "fine_q")
    with pytest.raises(SweepError):
        quad_sweep.pair_error_ps(found[:3], "fine")


def test_detector_input_turns_with_chop_and_its_offset_does_not():
    table = tables(gain=6.0, null=0.5, chopped=0.25)
    codes = (32, 4, 4, 32, 32)
    # e = 1.9 ps: chop low 6 (1.9 - 0.5) + 1.5, chop high -6 (1.9 - 0.5) + 1.5
    assert quad_sweep.detector_input_mv(table, 2.0, codes, "fine") == pytest.approx(9.9)
    assert quad_sweep.detector_input_mv(table, 2.0, codes, "fine", chop=1) == pytest.approx(-6.9)
    assert quad_sweep.detector_input_mv(table, -2.0, codes, "fine") == pytest.approx(-14.1)
    # the two chop states null 0.25 ps either side of the fixed null
    for chop, null in ((0, 0.25), (1, 0.75)):
        skew = null + 0.1
        assert quad_sweep.detector_input_mv(table, skew, codes, "fine", chop) == pytest.approx(0.0, abs=1e-9)
    assert quad_sweep.detector_input_mv(table, 0.0, (32, 4, 4, 37, 32), "duty_i") == pytest.approx(-2.7)


def test_error_is_the_worst_setting_in_either_order():
    settings = [(42, 4, 4, 32, 32), (43, 4, 4, 32, 32), (41, 4, 4, 32, 32)]
    for ordered in (settings, settings[::-1]):
        assert quad_sweep.error_ps(tables(), 2.0, ordered) == pytest.approx(0.3)
    with_duty = [(42, 4, 4, 32, 32), (42, 4, 4, 36, 32)]
    for ordered in (with_duty, with_duty[::-1]):
        assert quad_sweep.error_ps(tables(), 2.0, ordered) == pytest.approx(0.5)
    with pytest.raises(SweepError):
        quad_sweep.error_ps(tables(), 2.0, [])


def test_budget_terms_split_the_error():
    table = tables(path=(0.0, 0.0, 0.4, 1.0), null=0.3)
    found = quad_sweep.budget_terms(table, 2.0, (42, 4, 4, 32, 32))
    # Q 0.1 ps early from the codes, Ib 0.4 ps late and Qb 1 ps late: a fine error of +0.2 ps, I to Ib
    # 0.4 ps long and Q to Qb 1.0 ps long
    assert found["detector nulls after chopping"] == pytest.approx(0.3)
    assert found["fine step"] == pytest.approx(0.1)
    assert found["duty steps"] == pytest.approx(1.0)


@pytest.mark.parametrize("change", [
    lambda table: table.pop("fine_ps"),
    lambda table: table.update(coarse_ps=table["coarse_ps"][:8]),
    lambda table: table.update(path_skew_ps=[0.0, math.nan, 0.0, 0.0]),
    lambda table: table["duty_ps"].pop("q"),
    lambda table: table["duty_ps"].update(i=table["duty_ps"]["i"][:63]),
    lambda table: table["pairs"]["fine"].update(fixed_null_ps="0.1"),
    lambda table: table["pairs"]["duty_q"].update(chopped_ps=math.inf),
    lambda table: table["pairs"].pop("duty_i"),
    lambda table: table["pairs"]["duty_i"].update(gain_mv_per_ps=-2.7),
])
def test_garbled_tables_fail(change):
    table = tables()
    change(table)
    with pytest.raises(SweepError):
        quad_sweep.check_tables(table)


def test_codes_out_of_range_fail():
    with pytest.raises(SweepError):
        quad_sweep.deviations_ps(tables(), 0.0, 64, 4, 4)
    with pytest.raises(SweepError):
        quad_sweep.deviations_ps(tables(), 0.0, 32, 9, 4)
    with pytest.raises(SweepError):
        quad_sweep.deviations_ps(tables(), 0.0, 32, 4, 4, 64, 32)


# detector figures

def point(kind, deviations, inputs):
    skew, duty, chop = quad_sweep.DETECTOR_RUNS[kind]
    return {"kind": kind, "skew_ps": skew, "duty": duty, "chop": chop, "deviations_ps": deviations,
            "input_mv": dict(zip(quad_sweep.PAIRS, inputs))}


def known_points(followers=(0.0, 0.0, 0.0)):
    """Fine pair: gain 6, chop-low null 0.2 and chop-high null 0.6 (fixed 0.4, chopped 0.2). Duty I: gain
    2.7, null -0.3 in both states. Duty Q: gain 2.5, null 0 low and 0.4 high."""
    late = [1.3, -1.5, 1.5, -1.3]
    early = [-2.7, 1.2, -2.9, 4.4]
    rows = []
    for kind, deviations in (("late", late), ("early", early), ("chopped", late)):
        sense = -1 if kind == "chopped" else 1
        fine = (deviations[0] + deviations[2]) / 2
        duty_i, duty_q = deviations[0] + deviations[1], deviations[1] + deviations[2]
        offsets = {"fine": 0.2 if sense > 0 else 0.6, "duty_i": -0.3, "duty_q": 0.0 if sense > 0 else 0.4}
        inputs = [sense * 6.0 * (fine - offsets["fine"]) + followers[0],
                  sense * 2.7 * (duty_i - offsets["duty_i"]) + followers[1],
                  sense * 2.5 * (duty_q - offsets["duty_q"]) + followers[2]]
        rows.append(point(kind, deviations, inputs))
    return rows


def test_detector_summary_splits_each_null_by_chop_in_either_order():
    for ordered in (known_points(), known_points()[::-1]):
        found = quad_sweep.detector_summary(ordered, {"fine": 0.0, "duty_i": 0.0, "duty_q": 0.0})
        assert found["fine"]["gain_mv_per_ps"] == pytest.approx(6.0)
        assert found["fine"]["null_ps"] == pytest.approx(0.2)
        assert found["fine"]["fixed_null_ps"] == pytest.approx(0.4)
        assert found["fine"]["chopped_ps"] == pytest.approx(0.2)
        assert found["duty_i"]["gain_mv_per_ps"] == pytest.approx(2.7)
        assert found["duty_i"]["fixed_null_ps"] == pytest.approx(-0.3)
        assert found["duty_i"]["chopped_ps"] == pytest.approx(0.0, abs=1e-9)
        assert found["duty_q"]["gain_mv_per_ps"] == pytest.approx(2.5)
        assert found["duty_q"]["chopped_ps"] == pytest.approx(0.2)


def test_detector_summary_takes_out_the_followers_offset():
    followers = (23.4, -12.0, 5.0)
    points = known_points(followers)
    found = quad_sweep.detector_summary(points, dict(zip(quad_sweep.PAIRS, followers)))
    assert found["fine"]["null_ps"] == pytest.approx(0.2)
    assert found["duty_i"]["fixed_null_ps"] == pytest.approx(-0.3)
    # left in, 23.4 mV at 6 mV/ps moves the chop-low null 3.9 ps early and the chop-high one 3.9 ps late
    untrimmed = quad_sweep.detector_summary(points, {"fine": 0.0, "duty_i": -12.0, "duty_q": 5.0})
    assert untrimmed["fine"]["null_ps"] == pytest.approx(0.2 - 3.9)
    assert untrimmed["fine"]["chopped_ps"] == pytest.approx(0.2 + 3.9)


def test_detector_summary_fails_without_a_chopped_run_a_pair_or_a_right_sign():
    points = known_points()
    trimmed = {"fine": 0.0, "duty_i": 0.0, "duty_q": 0.0}
    with pytest.raises(SweepError):
        quad_sweep.detector_summary(points[:2], trimmed)
    with pytest.raises(ValueError):
        quad_sweep.detector_summary(points[:1] + points[2:], trimmed)
    with pytest.raises(SweepError):
        quad_sweep.detector_summary(points, {"fine": 0.0, "duty_i": 0.0})
    flipped = [dict(entry, input_mv={pair: -value for pair, value in entry["input_mv"].items()}) for entry in points]
    with pytest.raises(ValueError):
        quad_sweep.detector_summary(flipped, trimmed)


def test_duty_curve_from_single_bits_against_code_32():
    # I on slice 0 and Ib on slice 2: each code bit shortens the spacing by 0.2 ps a unit
    center = [100e-12, 0.0, 100e-12 + 250e-12 - 32 * 0.2e-12, 0.0]
    rows = [[100e-12, 0.0, 100e-12 + 250e-12 - code * 0.2e-12, 0.0] for code in quad_sweep.DUTY_CODES]
    curve = quad_sweep.duty_curve(center, rows, (0, 2))
    assert len(curve) == 64
    assert curve[32] == pytest.approx(0.0, abs=1e-6)
    assert curve[37] == pytest.approx(-1.0, abs=1e-3)
    assert curve[0] == pytest.approx(6.4, abs=1e-3)
    with pytest.raises(ValueError):
        quad_sweep.duty_curve(center, rows[:3], (0, 2))


def test_detector_check_against_the_tables():
    table = tables()
    table["detector_points"] = [{"skew_ps": 2.0, "duty": 32, "deviations_ps": [1.95, -1.9, 1.9, -1.9]},
                                {"skew_ps": -2.0, "duty": 37, "deviations_ps": [-2.1, 1.1, -2.1, 3.0]}]
    assert quad_sweep.detector_check_ps(table) == pytest.approx(-0.1)


# averager

def test_averager_ladder_from_the_cell_at_each_corner():
    netlist = kit.cell_netlist(["quad_detector"])
    corners = kit.corners()
    typical = quad_sweep.averager_ladder(netlist, corners["tt"], 1.0)
    assert typical["resistors_ohm"] == pytest.approx([7e3, 27e3, 90e3])
    assert typical["capacitors_f"] == pytest.approx([130.15e-15, 43.15e-15, 14.55e-15])
    slow = quad_sweep.averager_ladder(netlist, corners["ss_hot"], 2.0)
    assert slow["resistors_ohm"][2] == pytest.approx(1.15 * 90e3)
    assert slow["capacitors_f"][2] == pytest.approx(1.15 * (14.4e-15 + 0.3e-15))


def test_averager_ladder_fails_without_its_resistors():
    netlist = "\n".join(line for line in kit.cell_netlist(["quad_detector"]).splitlines()
                        if not line.startswith("R2p"))
    with pytest.raises(SweepError):
        quad_sweep.averager_ladder(netlist, kit.corners()["tt"], 1.0)


def test_one_pole_follows_its_exponential():
    averager = quad_sweep.Averager({"resistors_ohm": [10e3], "capacitors_f": [200e-15]}, step_s=1e-9)
    assert averager.step(1.0) == pytest.approx(1 - math.exp(-0.5))
    assert averager.step(1.0) == pytest.approx(1 - math.exp(-1.0))


def test_three_poles_settle_to_one_percent_in_about_17_ns():
    averager = quad_sweep.Averager(LADDER, step_s=0.5e-9)
    outputs = [averager.step(-3.0) for _ in range(200)]
    settled = next(index for index in range(200) if all(abs(value + 3.0) < 0.03 for value in outputs[index:]))
    assert 15e-9 < (settled + 1) * 0.5e-9 < 19e-9
    assert outputs[-1] == pytest.approx(-3.0)


@pytest.mark.parametrize("ladder", [{"resistors_ohm": [10e3, 30e3], "capacitors_f": [130e-15]},
                                    {"resistors_ohm": [10e3], "capacitors_f": [-1e-15]},
                                    {"resistors_ohm": [], "capacitors_f": []}])
def test_garbled_averager_fails(ladder):
    with pytest.raises(SweepError):
        quad_sweep.Averager(ladder)


# rows

def ladders():
    return {pair: {"quiet": LADDER, "fast": LADDER} for pair in quad_sweep.PAIRS}


def test_rows_take_the_worst_of_the_dither_and_keep_failures():
    points = quad_sweep.sweep_points({("tt", 1.0): tables()}, {("tt", 1.0): ladders()}, skews=[2.0, 60.0])
    results = [{"key": ["tt", 1.0], "skew_ps": 2.0, "failed": False, "codes": [42, 4, 4, 32, 32],
                "dither": [[42, 4, 4, 32, 32], [43, 4, 4, 32, 32]]},
               {"key": ["tt", 1.0], "skew_ps": 60.0, "failed": True, "failure": 1, "codes": [0, 8, 0, 32, 32]}]
    rows = quad_sweep.rows_from(points, results)
    assert rows[0]["error_ps"] == pytest.approx(0.3)
    assert rows[0]["detector_mv"] == pytest.approx(6.0 * 1.9)
    assert rows[1]["error_ps"] is None and rows[1]["failure"] == 1
    with pytest.raises(SweepError):
        quad_sweep.rows_from(points, results[:1])
    with pytest.raises(SweepError):
        quad_sweep.rows_from(points, results[::-1])


# the RTL loop on known tables

@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_rtl_loop_settles_where_the_tables_say(tmp_path):
    netlist, corner = kit.cell_netlist(["quad_detector"]), kit.corners()["tt"]
    table = tables(path=(0.0, 0.0, 0.6, -0.4))
    points = quad_sweep.sweep_points({("tt", 1.0): table}, {("tt", 1.0): quad_sweep.pair_ladders(netlist, corner, 1.0)},
                                     skews=[2.0, -2.0, 60.0])
    results = quad_sweep.close_loops(points, tmp_path)
    rows = quad_sweep.rows_from(points, results)
    late, early, beyond = rows

    # Ib 0.6 ps late and Qb 0.4 ps early take 0.5 ps off the fine error, so 0.2 ps of relative skew a
    # code puts the fine null at F 39 for +2 ps and 19 for -2 ps. At 0.2 ps a duty code, I to Ib wants
    # duty I at 35 and Q to Qb duty Q at 30. The duty pairs' fourth pole lags the short tracking
    # decisions, so their codes dither two either side.
    for row, result, null in ((late, results[0], 39), (early, results[1], 19)):
        for column, centre, spread in ((0, null, 4), (3, 35, 5), (4, 30, 5)):
            visited = [entry[column] for entry in result["dither"]]
            assert min(visited) <= centre <= max(visited) and max(visited) - min(visited) <= spread
        assert abs(row["fine"] - null) <= 1 and (row["coarse_i"], row["coarse_q"]) == (4, 4)
        assert abs(row["duty_i"] - 35) <= 2 and abs(row["duty_q"] - 30) <= 2
        assert row["error_ps"] <= 0.7
    assert beyond["error_ps"] is None and (beyond["coarse_i"], beyond["coarse_q"]) == (8, 0)


def test_loop_ladders_add_the_gates_and_shunt_in_fast():
    netlist = kit.cell_netlist(["quad_detector"])
    corner = kit.corners()["tt"]
    ladders = quad_sweep.loop_ladders(quad_sweep.averager_ladder(netlist, corner, 1.0), netlist, corner)
    quiet, fast = ladders["quiet"]["resistors_ohm"], ladders["fast"]["resistors_ohm"]
    assert quiet == pytest.approx([7e3 + quad_sweep.GATE_OHM + quad_sweep.HOLD_OHM, 27e3 + quad_sweep.HOLD_OHM, 90e3])
    assert fast[1] == pytest.approx(27e3 * 6e3 / 33e3 + quad_sweep.HOLD_OHM)
    assert fast[2] == pytest.approx(90e3 * 21e3 / 111e3)
    assert all(low < high for low, high in zip(fast, quiet))
    assert ladders["fast"]["capacitors_f"] == ladders["quiet"]["capacitors_f"]
    stripped = "\n".join(line for line in netlist.splitlines() if not line.startswith("Rf3p"))
    with pytest.raises(SweepError):
        quad_sweep.loop_ladders(quad_sweep.averager_ladder(stripped, corner, 1.0), stripped, corner)


def test_switched_averager_keeps_its_charge_and_settles_faster_when_fast():
    slow = {"resistors_ohm": [20e3, 30e3], "capacitors_f": [200e-15, 50e-15]}
    quick = {"resistors_ohm": [5e3, 8e3], "capacitors_f": [200e-15, 50e-15]}
    switched = quad_sweep.SwitchedAverager({"quiet": slow, "fast": quick}, step_s=1e-9)
    plain = quad_sweep.Averager(slow, step_s=1e-9)
    fast_outputs = [switched.step(1.0, True) for _ in range(3)]
    assert fast_outputs[-1] > plain.step(1.0) and fast_outputs[-1] < 1.0
    # quiet from the fast state: the same as a quiet ladder started there
    plain.state = switched.quiet.state.copy()
    assert switched.step(1.0, False) == pytest.approx(plain.step(1.0))
    with pytest.raises(SweepError):
        quad_sweep.SwitchedAverager({"quiet": slow, "fast": {"resistors_ohm": [5e3], "capacitors_f": [2e-13]}})
