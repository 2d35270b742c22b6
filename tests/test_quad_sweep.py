import math
import shutil

import pytest

from benches import quad_sweep
from benches.quad_sweep import SweepError
from simulation import kit

LADDER = {"resistors_ohm": [10e3, 30e3, 90e3], "capacitors_f": [130e-15, 43e-15, 14.4e-15]}


def tables(fine_step=0.1, cell=3.0, path=(0.0, 0.0, 0.0, 0.0), gain=6.0, null=0.0):
    """One buffer's delay rising by fine_step a code and cell a coarse cell."""
    return {"fine_ps": [fine_step * code for code in range(64)], "coarse_ps": [cell * cells for cells in range(9)],
            "path_skew_ps": list(path), "gain_mv_per_ps": gain, "null_ps": null}


# spacings from the tables

def test_late_q_widens_the_i_to_q_spacing():
    # Q on 31 is 0.1 ps earlier than I on 32, so 2 ps of bench skew leaves 1.9 ps
    found = quad_sweep.deviations_ps(tables(), 2.0, 32, 4, 4)
    assert found == pytest.approx([1.9, -1.9, 1.9, -1.9])
    assert quad_sweep.spacing_error_ps(tables(), 2.0, 32, 4, 4) == pytest.approx(1.9)


def test_early_q_and_the_codes_move_the_other_way():
    assert quad_sweep.spacing_error_ps(tables(), -2.0, 32, 4, 4) == pytest.approx(-2.1)
    # one more cell on I and one fewer on Q pull Q 6 ps earlier against I
    assert quad_sweep.spacing_error_ps(tables(), 0.0, 32, 5, 3) == pytest.approx(-6.1)
    # F 42 puts I 1 ps later and Q 1 ps earlier
    assert quad_sweep.spacing_error_ps(tables(), 2.0, 42, 4, 4) == pytest.approx(-0.1)


def test_path_skews_enter_each_spacing():
    # Ib 0.4 ps late: the I duty error, which the detector halves
    found = quad_sweep.deviations_ps(tables(path=(0.0, 0.0, 0.4, 0.0)), 0.1, 32, 4, 4)
    assert found == pytest.approx([0.0, 0.4, -0.4, 0.0])
    assert quad_sweep.spacing_error_ps(tables(path=(0.0, 0.0, 0.4, 0.0)), 0.1, 32, 4, 4) == pytest.approx(-0.2)
    found = quad_sweep.deviations_ps(tables(path=(0.0, 0.0, 0.0, 0.6)), 0.1, 32, 4, 4)
    assert found == pytest.approx([0.0, 0.0, 0.6, -0.6])


def test_detector_output_on_its_line():
    assert quad_sweep.detector_output_mv(tables(gain=6.0, null=0.5), 2.0, 32, 4, 4) == pytest.approx(8.4)
    assert quad_sweep.detector_output_mv(tables(gain=6.0, null=0.5), -2.0, 32, 4, 4) == pytest.approx(-15.6)


def test_error_is_the_worst_setting_in_either_order():
    settings = [(42, 4, 4), (43, 4, 4), (41, 4, 4)]
    for ordered in (settings, settings[::-1]):
        assert quad_sweep.error_ps(tables(), 2.0, ordered) == pytest.approx(0.3)
    with pytest.raises(SweepError):
        quad_sweep.error_ps(tables(), 2.0, [])


def test_budget_terms_split_the_error():
    found = quad_sweep.budget_terms(tables(path=(0.0, 0.0, 0.4, 1.0), null=0.3), 2.0, 42, 4, 4)
    # Q 0.1 ps early from the codes and Ib 0.4 ps late give a spacing error of -0.3 ps
    assert found["detector null with tap to switch"] == pytest.approx(0.3)
    assert found["fine step"] == pytest.approx(0.6)
    assert found["duty"] == pytest.approx(0.8)


@pytest.mark.parametrize("change", [
    lambda table: table.pop("fine_ps"),
    lambda table: table.update(coarse_ps=table["coarse_ps"][:8]),
    lambda table: table.update(path_skew_ps=[0.0, math.nan, 0.0, 0.0]),
    lambda table: table.update(null_ps="0.1"),
    lambda table: table.update(gain_mv_per_ps=-6.0),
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


# detector figures

def test_detector_summary_in_either_order():
    points = [{"skew_ps": 2.0, "error_ps": 1.3, "input_mv": 6.0 * (1.3 - 0.2)},
              {"skew_ps": -2.0, "error_ps": -2.7, "input_mv": 6.0 * (-2.7 - 0.2)}]
    for ordered in (points, points[::-1]):
        gain, null = quad_sweep.detector_summary(ordered)
        assert gain == pytest.approx(6.0)
        assert null == pytest.approx(0.2)


def test_detector_summary_takes_out_the_followers_offset():
    # 23.4 mV of follower offset at 6 mV/ps would put the untrimmed null 3.9 ps early
    points = [{"skew_ps": 2.0, "error_ps": 1.3, "input_mv": 6.0 * (1.3 - 0.2) + 23.4},
              {"skew_ps": -2.0, "error_ps": -2.7, "input_mv": 6.0 * (-2.7 - 0.2) + 23.4}]
    gain, null = quad_sweep.detector_summary(points, trimmed_mv=23.4)
    assert gain == pytest.approx(6.0)
    assert null == pytest.approx(0.2)
    assert quad_sweep.detector_summary(points)[1] == pytest.approx(0.2 - 3.9)
    assert quad_sweep.detector_summary(points, trimmed_mv=-23.4)[1] == pytest.approx(0.2 - 7.8)


def test_detector_summary_fails_on_one_point_or_a_wrong_sign():
    with pytest.raises(ValueError):
        quad_sweep.detector_summary([{"skew_ps": 2.0, "error_ps": 1.3, "input_mv": 6.0}])
    with pytest.raises(ValueError):
        quad_sweep.detector_summary([{"skew_ps": 2.0, "error_ps": 2.0, "input_mv": -12.0},
                                     {"skew_ps": -2.0, "error_ps": -2.0, "input_mv": 12.0}])


def test_detector_check_against_the_tables():
    table = tables()
    table["detector_points"] = [{"skew_ps": 2.0, "error_ps": 1.95}, {"skew_ps": -2.0, "error_ps": -2.1}]
    assert quad_sweep.detector_check_ps(table) == pytest.approx(0.05)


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

def test_rows_take_the_worst_of_the_dither_and_keep_failures():
    points = quad_sweep.sweep_points({("tt", 1.0): tables()}, {("tt", 1.0): LADDER}, skews=[2.0, 60.0])
    results = [{"key": ["tt", 1.0], "skew_ps": 2.0, "failed": False, "codes": [42, 4, 4],
                "dither": [[42, 4, 4], [43, 4, 4]]},
               {"key": ["tt", 1.0], "skew_ps": 60.0, "failed": True, "codes": [0, 8, 0]}]
    rows = quad_sweep.rows_from(points, results)
    assert rows[0]["error_ps"] == pytest.approx(0.3)
    assert rows[0]["detector_mv"] == pytest.approx(6.0 * 1.9)
    assert rows[1]["error_ps"] is None
    with pytest.raises(SweepError):
        quad_sweep.rows_from(points, results[:1])
    with pytest.raises(SweepError):
        quad_sweep.rows_from(points, results[::-1])


# the RTL loop on known tables

@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_rtl_loop_settles_where_the_tables_say(tmp_path):
    netlist, corner = kit.cell_netlist(["quad_detector"]), kit.corners()["tt"]
    ladders = quad_sweep.loop_ladders(quad_sweep.averager_ladder(netlist, corner, 1.0), netlist, corner)
    points = quad_sweep.sweep_points({("tt", 1.0): tables()}, {("tt", 1.0): ladders}, skews=[2.0, -2.0, 60.0])
    results = quad_sweep.close_loops(points, tmp_path)
    rows = quad_sweep.rows_from(points, results)
    late, early, beyond = rows

    # 0.2 ps of relative skew a code puts the null at F 41.5 for +2 ps and 21.5 for -2 ps. The
    # averager's lag and the two flops leave a dither of two codes either side.
    for row, result, null in ((late, results[0], 41.5), (early, results[1], 21.5)):
        visited = [fine for fine, _, _ in result["dither"]]
        assert min(visited) < null < max(visited) and max(visited) - min(visited) <= 4
        assert abs(row["fine"] - null) <= 2.5 and (row["coarse_i"], row["coarse_q"]) == (4, 4)
        assert row["error_ps"] <= 0.5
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
