import re

import pytest

from benches.blocks import detector_comparator
from benches.blocks.qbuf import MeasurementError
from simulation import kit, mismatch

PS = 1e-12
NS = 1e-9


def shift_measures(late_diff=0.0110, early_diff=-0.0110, late_avg=0.0120, early_avg=-0.0120):
    return {"input_late": 0.466, "input_early": 0.462, "reference_late": 0.464, "reference_early": 0.464,
            "differential_late": late_diff, "differential_early": early_diff,
            "averager_late": late_avg, "averager_early": early_avg}


# level shift figures

def test_shift_figures_known_answer():
    found = detector_comparator.shift_figures(shift_measures())
    # 22 mV over 4 ps after the shift, 24 mV over 4 ps before it
    assert found["gain_mv_per_ps"] == pytest.approx(5.5)
    assert found["averager_gain_mv_per_ps"] == pytest.approx(6.0)
    assert found["shift_gain"] == pytest.approx(5.5 / 6.0)
    assert found["input_common"] == pytest.approx(0.464)
    assert found["reference_common"] == pytest.approx(0.464)


def test_shift_figures_reject_swapped_skews():
    with pytest.raises(MeasurementError):
        detector_comparator.shift_figures(shift_measures(late_diff=-0.011, early_diff=0.011))
    with pytest.raises(MeasurementError):
        detector_comparator.shift_figures(shift_measures(late_avg=-0.012, early_avg=0.012))


@pytest.mark.parametrize("name", ["input_late", "reference_early", "differential_late", "averager_early"])
def test_shift_figures_need_every_measure(name):
    values = shift_measures()
    del values[name]
    with pytest.raises(MeasurementError):
        detector_comparator.shift_figures(values)


@pytest.mark.parametrize("inputs, reference, expected", [(0.47, 0.45, 10.0), (0.45, 0.47, 10.0),
                                                         (0.49, 0.455, 30.0), (0.455, 0.49, 30.0),
                                                         (0.43, 0.465, 30.0), (0.465, 0.43, 30.0)])
def test_distance_takes_the_farther_pair_in_either_order(inputs, reference, expected):
    shift = {"input_common": inputs, "reference_common": reference}
    assert detector_comparator.common_mode_distance_mv(shift, 0.46) == pytest.approx(expected)


# delay

def delay_measures():
    return {"clk2": 0.7 * NS, "fallp2": 0.7 * NS + 80 * PS, "risen2": 0.7 * NS + 95 * PS,
            "clk3": 1.2 * NS, "risep3": 1.2 * NS + 70 * PS, "falln3": 1.2 * NS + 110 * PS}


def test_delay_known_answer_in_either_decision():
    found = detector_comparator.delay_figures(delay_measures())
    assert found["last_ps"] == pytest.approx(110.0)
    assert found["first_ps"] == pytest.approx(80.0)
    values = delay_measures()
    values["risen2"], values["falln3"] = values["clk2"] + 110 * PS, values["clk3"] + 95 * PS
    assert detector_comparator.delay_figures(values)["last_ps"] == pytest.approx(110.0)


@pytest.mark.parametrize("name", detector_comparator.DELAY_MEASURES)
def test_delay_fails_without_a_decision(name):
    values = delay_measures()
    del values[name]
    with pytest.raises(MeasurementError):
        detector_comparator.delay_figures(values)


@pytest.mark.parametrize("name, shift_ps", [("fallp2", -90), ("falln3", 200)])
def test_delay_rejects_outputs_outside_their_evaluation_phase(name, shift_ps):
    values = delay_measures()
    values[name] += shift_ps * PS
    with pytest.raises(MeasurementError):
        detector_comparator.delay_figures(values)


# decks

def test_quadrature_clocks_put_q_and_qb_late_by_the_skew():
    lines = "\n".join(detector_comparator.quadrature_clocks("x", 2.0))
    delays = [float(re.search(rf"^V{phase}x {phase}x_src 0 PULSE\(0 {{vdd}} ([0-9.]+)p", lines, re.M).group(1))
              for phase in ["CKI", "CKQ", "CKIB", "CKQB"]]
    assert delays == [0.0, 127.0, 250.0, 377.0]


def test_averager_start_splits_the_differential_and_keeps_cmavg_on_the_common_mode():
    values = dict(item.split("=") for item in detector_comparator.averager_start("a", 0.3, 0.005))
    assert float(values["v(xdeta.m3p)"]) == pytest.approx(0.305)
    assert float(values["v(xdeta.m1n)"]) == pytest.approx(0.295)
    assert float(values["v(xdeta.cmavg)"]) == pytest.approx(0.3)
    assert float(values["v(xdeta.m13)"]) == pytest.approx(0.3)


def test_offset_deck_asserts_detcal_and_draws_the_lane_detector(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=detector_comparator.CELLS)
    deck = detector_comparator.offset_deck(context, 0.3)
    assert "Vdetcal DETCAL 0 {vdd}" in deck
    alters = [line for line in deck.splitlines() if line.startswith("alter ")]
    paths = mismatch.device_paths(context.netlist, "quad_detector", "xdet")
    assert len(alters) == len(paths) and any(".nfolp[" in line for line in alters)
    device, volts = mismatch.parse_alter(next(line for line in alters if ".nfolp[" in line))
    assert volts == pytest.approx(mismatch.shift("xlane.xdet.nfolp"), abs=1e-9)


def test_level_shift_deck_starts_two_detectors_apart_by_the_expected_gain(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=detector_comparator.CELLS)
    deck = detector_comparator.shifted_deck(context, 0.32)
    start = dict(item.split("=") for item in re.search(r"^\.ic (.*)$", deck, re.M).group(1).split())
    half = float(start["v(xdetlate.m3p)"]) - 0.32
    assert half > 0 and float(start["v(xdetearly.m3p)"]) == pytest.approx(0.32 - half)
    assert "Vdetcal DETCAL 0 0" in deck


# cell and lane

def test_lane_never_asserts_the_detector_comparators_cal():
    lane = (kit.ROOT / "lane" / "lane.sp").read_text()
    line = next(line for line in lane.splitlines() if line.startswith("xdetcmp "))
    assert line.split()[6] == "VSS"


def test_detcal_moves_both_followers_from_the_averagers_to_their_common_mode():
    cell = (kit.ROOT / "lane" / "quad_detector.sp").read_text()
    devices = {line.split()[0]: line.split()[1:5] for line in cell.splitlines() if line.startswith("N")}
    for side in "pn":
        gate = f"fg{side}"
        normal = [name for name, (drain, control, source, _) in devices.items()
                  if {drain, source} == {gate, f"m3{side}"}]
        calibrate = [name for name, (drain, control, source, _) in devices.items()
                     if {drain, source} == {gate, "cmavg"}]
        assert sorted(devices[name][1] for name in normal) == ["DETCAL", "detcal_b"]
        assert sorted(devices[name][1] for name in calibrate) == ["DETCAL", "detcal_b"]
        # each NMOS is on in its own phase: the normal one on detcal_b, the calibration one on DETCAL
        assert {devices[name][1] for name in normal if name.endswith("n")} == {"detcal_b"}
        assert {devices[name][1] for name in calibrate if name.endswith("n")} == {"DETCAL"}
    assert devices["Nfolr"][1] == "cmavg"


def test_servo_biases_the_detector_comparator_between_its_two_pairs(monkeypatch, tmp_path):
    from benches import servo
    seen = {}

    def run(deck, folder, name, timeout_s=3600, expect=()):
        seen.update(deck=deck, folder=folder, expect=expect)
        return "input_common = 0.47\nreference_common = 0.45\naverager_common = 0.32\n"

    monkeypatch.setattr(detector_comparator.kit, "run", run)
    context = kit.Context.create("tt", tmp_path, cells=["quad_detector", "strongarm"])
    assert servo.detector_common_mode(context, tmp_path) == pytest.approx(0.46)
    assert seen["folder"] == tmp_path / "detector_common" / "averagers"
    assert set(seen["expect"]) == {"input_common", "reference_common"}
    assert ".meas tran input_common AVG par('(v(AVGP)+v(AVGN))/2')" in seen["deck"]
    assert ".meas tran reference_common AVG v(AVGCM)" in seen["deck"]
    assert sum(1 for line in seen["deck"].splitlines() if line.startswith("xdet")) == 1


@pytest.mark.parametrize("values, expected", [({"input_common": 0.47, "reference_common": 0.45}, 0.46),
                                              ({"input_common": 0.40, "reference_common": 0.44}, 0.42)])
def test_pair_midpoint_known_answer_in_either_order(values, expected):
    assert detector_comparator.pair_midpoint(values) == pytest.approx(expected)


@pytest.mark.parametrize("name", ["input_common", "reference_common"])
def test_pair_midpoint_needs_both_pairs(name):
    values = {"input_common": 0.47, "reference_common": 0.45}
    del values[name]
    with pytest.raises(MeasurementError):
        detector_comparator.pair_midpoint(values)
