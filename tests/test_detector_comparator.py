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
    values = dict(item.split("=") for item in detector_comparator.averager_start("a", 0.3, 0.005, 0.7))
    assert float(values["v(xdeta.f3p)"]) == pytest.approx(0.305)
    assert float(values["v(xdeta.f1n)"]) == pytest.approx(0.295)
    assert float(values["v(xdeta.cmavg)"]) == pytest.approx(0.3)
    assert float(values["v(xdeta.i4p)"]) == pytest.approx(0.3) and float(values["v(xdeta.q1n)"]) == pytest.approx(0.3)
    assert float(values["v(xdeta.c_qb)"]) == pytest.approx(0.7) and float(values["v(xdeta.rst)"]) == pytest.approx(0.0)


def test_offset_deck_asserts_detcal_and_draws_the_lane_detector(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=detector_comparator.CELLS)
    deck = detector_comparator.offset_deck(context, 0.3)
    assert "Vdetcal DETCAL 0 {vdd}" in deck
    alters = [line for line in deck.splitlines() if line.startswith("alter ")]
    paths = mismatch.device_paths(context.netlist, "quad_detector", "xdet")
    assert len(alters) == len(paths) and any(".nfolfp[" in line for line in alters)
    device, volts = mismatch.parse_alter(next(line for line in alters if ".nfolfp[" in line))
    assert volts == pytest.approx(mismatch.shift("xlane.xdet.nfolfp"), abs=1e-9)
    for suffix in ("", "_i", "_q"):
        assert f"meas tran shifter_offset{suffix} AVG inputs{suffix}" in deck


def test_level_shift_deck_starts_two_detectors_apart_by_the_expected_gain(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=detector_comparator.CELLS)
    deck = detector_comparator.shifted_deck(context, 0.32)
    start = dict(item.split("=") for item in re.search(r"^\.ic (.*)$", deck, re.M).group(1).split())
    half = float(start["v(xdetlate.f3p)"]) - 0.32
    assert half > 0 and float(start["v(xdetearly.f3p)"]) == pytest.approx(0.32 - half)
    assert float(start["v(xdetlate.i4p)"]) == pytest.approx(0.32)
    assert "Vdetcal DETCAL 0 0" in deck


# cell and lane

def test_lane_never_asserts_the_detector_comparators_cal():
    lane = (kit.ROOT / "lane" / "lane.sp").read_text()
    line = next(line for line in lane.splitlines() if line.startswith("xdetcmp "))
    assert line.split()[6] == "VSS"


def test_detcal_moves_every_follower_from_the_averagers_to_their_common_mode():
    cell = (kit.ROOT / "lane" / "quad_detector.sp").read_text()
    devices = {line.split()[0]: line.split()[1:5] for line in cell.splitlines() if line.startswith("N")}
    for pair, last in (("f", "f3"), ("i", "i4"), ("q", "q4")):
        for side in "pn":
            gate = f"g{pair}{side}"
            normal = [name for name, (drain, control, source, _) in devices.items()
                      if {drain, source} == {gate, f"{last}{side}"}]
            calibrate = [name for name, (drain, control, source, _) in devices.items()
                         if {drain, source} == {gate, "cmavg"}]
            assert sorted(devices[name][1] for name in normal) == ["DETCAL", "detcal_b"]
            assert sorted(devices[name][1] for name in calibrate) == ["DETCAL", "detcal_b"]
            # each NMOS is on in its own phase: the normal one on detcal_b, the calibration one on DETCAL
            assert {devices[name][1] for name in normal if name.endswith("n")} == {"detcal_b"}
            assert {devices[name][1] for name in calibrate if name.endswith("n")} == {"DETCAL"}
            assert devices[f"Nfol{pair}{side}"][1] == gate
    assert devices["Nfolr"][1] == "cmavg"


def test_follower_outputs_give_every_pair(monkeypatch, tmp_path):
    values = {"reference_level": 0.46, "shifter_offset": 0.02, "reference_offset": 0.001,
              "shifter_offset_i": -0.01, "reference_offset_i": -0.002, "shifter_offset_q": 0.003,
              "reference_offset_q": 0.0}
    monkeypatch.setattr(detector_comparator, "offset_measures", lambda context, folder, common: values)
    monkeypatch.setattr(detector_comparator, "averager_common", lambda context, folder: 0.33)
    context = kit.Context.create("tt", tmp_path, cells=detector_comparator.CELLS)
    found = detector_comparator.follower_outputs(context, tmp_path)
    assert found["reference_level"] == 0.46
    assert found["pairs"]["duty_i"] == {"differential": -0.01, "inputs_less_reference": 0.002}
    assert found["pairs"]["fine"]["differential"] == 0.02 and found["pairs"]["duty_q"]["differential"] == 0.003


@pytest.mark.parametrize("inputs, expected", [({"fine": 0.46, "duty_i": 0.49, "duty_q": 0.45}, "duty_i"),
                                              ({"fine": 0.46, "duty_i": 0.45, "duty_q": 0.49}, "duty_q")])
def test_worst_pair_takes_the_farthest_inputs_in_either_order(inputs, expected):
    shift = {"input_common": 0.46, "reference_common": 0.465, "pair_inputs": inputs}
    pair, distance, seen = detector_comparator.worst_pair(shift, 0.46)
    assert pair == expected and distance == pytest.approx(30.0) and seen["input_common"] == 0.49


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
