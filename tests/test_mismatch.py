import statistics

import pytest

from lane import levels
from simulation import kit, mismatch


def lane_netlist():
    return kit.cell_netlist() + levels.slice_text() + levels.lane_text()


def test_same_device_same_value_in_two_decks():
    netlist = lane_netlist()
    lane = dict(map(mismatch.parse_alter, mismatch.alter_lines(netlist, mismatch.lane_instances())))
    block = dict(map(mismatch.parse_alter, mismatch.alter_lines(netlist, {"xdut": ("strongarm", "xlane.xs2.xc5")})))
    assert len(block) > 20
    for path, value in block.items():
        assert lane["xlane.xs2.xc5" + path[len("xdut"):]] == value


def test_two_paths_differ():
    assert mismatch.shift("xlane.xs0.xc0.nsp") != mismatch.shift("xlane.xs0.xc0.nsn")
    assert mismatch.shift("xlane.xs0.xc0.nsp") != mismatch.shift("xlane.xs1.xc0.nsp")


def test_path_case_does_not_matter():
    assert mismatch.shift("xlane.xs0.xc0.Nsp") == mismatch.shift("XLANE.XS0.XC0.NSP")


def test_changed_seed_changes_draws():
    paths = mismatch.device_paths(lane_netlist(), "lane", "xlane")[:50]
    first = [mismatch.shift(path, seed="one") for path in paths]
    second = [mismatch.shift(path, seed="two") for path in paths]
    assert all(a != b for a, b in zip(first, second))


def test_lane_sample_sigma_within_ten_percent():
    paths = mismatch.device_paths(lane_netlist(), "lane", "xlane")
    assert len(paths) > 2000
    values = [mismatch.shift(path) for path in paths]
    assert len(set(values)) == len(values)
    assert abs(statistics.pstdev(values) - 0.010) < 0.001
    assert abs(statistics.fmean(values)) < 3 * 0.010 / len(values) ** 0.5


def test_sigma_scales_the_draw():
    assert mismatch.shift("xlane.xctle.nin_p", sigma=0.02) == pytest.approx(2 * mismatch.shift("xlane.xctle.nin_p"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        mismatch.alter_lines(kit.cell_netlist(["strongarm"]), {"xdut": ("nokit_cell", "xlane.xs0.xc0")})
    with pytest.raises(ValueError):
        mismatch.device_paths(levels.slice_text(), "slice", "xs0")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        mismatch.subcircuits(".subckt a x y\nNn x y 0 0 nmos_lvt\n")
    with pytest.raises(ValueError):
        mismatch.parse_alter("alter @n.x1.nn[delvto]=0.01")
