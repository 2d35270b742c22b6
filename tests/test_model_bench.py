import dataclasses
import json
from pathlib import Path

import pytest

from benches import link_model, model_figures
from model import codes, figures
from simulation import kit
from test_model_link import duty_figures

STANDIN = Path(__file__).parent / "cases" / "model_figures_tt_standin.json"
FRONT_END_AC = Path(__file__).parent / "cases" / "front_end_ac_tt.json"
MEASURED = Path(__file__).parents[1] / "benches" / "logic" / "figures" / "tt.json"


def measured_with_ac(folder):
    """The measured figures at tt with the front end's AC table at tt, so the model can continue its pulses.

    The stand-in's pulses come from an earlier CTLE, which the cascade of today's front end does not meet.
    The duty figures come from the stand-in, so the file holds them whatever the measured one holds.
    """
    raw = json.loads(MEASURED.read_text())
    raw["front_end_ac"] = json.loads(FRONT_END_AC.read_text())["front_end_ac"]
    raw.update(duty_figures())
    path = Path(folder) / "figures_with_ac.json"
    path.write_text(json.dumps(raw))
    return str(path)


def test_nearest_codes_cancel_the_measured_offsets():
    loaded = figures.load(STANDIN)
    loaded["comparator_offset_mv"][3][6] = -20.0
    loaded["comparator_trim_step_mv"][3][6] = 3.0
    loaded["comparator_offset_mv"][0][0] = 500.0
    found = codes.nearest(loaded, "long", 0.0)
    assert found["trims"][3][6] == 7
    assert found["trims"][0][0] == -31
    loaded["ctle_offset_mv"]["low"] = 10.0
    loaded["ctle_dac_mv"]["low"] = {"bits": [1.0, 2.0, 4.0, 8.0, 16.0], "bits_negative": [-1.1, -2.1, -4.1, -8.1, -16.1]}
    # sign set with 1 + 8: 10 - 1.1 - 8.1 = 0.8, against 10 - 2.1 - 8.1 = -0.2
    assert codes.ctle_word(loaded, "low") == 0b101010


def test_nearest_quadrature_follows_the_bench_skew():
    loaded = figures.load(STANDIN)
    loaded["qbuf_fine_ps"] = [0.25 * code for code in range(64)]
    loaded["qbuf_coarse_ps"] = [3.0 * cells for cells in range(9)]
    loaded["detector_null_ps"] = 0.0
    late = codes.quadrature(loaded, 8.0)
    early = codes.quadrature(loaded, -8.0)
    assert late["coarse_i"] + late["coarse_q"] == 8
    # Q late by 8 ps: more delay in I, less in Q
    for found, sign in ((late, 1), (early, -1)):
        delay_i = figures.qbuf_delay(loaded, found["fine"], found["coarse_i"])
        delay_q = figures.qbuf_delay(loaded, 63 - found["fine"], found["coarse_q"])
        assert delay_q - delay_i + sign * 8.0 == pytest.approx(0.0, abs=0.25)
    assert late["fine"] > 32 > early["fine"] or late["coarse_i"] > 4 > early["coarse_i"]


def test_nearest_duty_codes_null_each_pair():
    loaded = figures.load(STANDIN)
    loaded["clock_path_skew_ps"] = [0.0, 0.5, 1.5, -1.0]
    loaded["qbuf_duty_ps"] = {"i": [0.2 * (32 - code) for code in range(64)],
                              "q": [0.25 * (32 - code) for code in range(64)]}
    loaded["duty_null_ps"] = {"i": 0.3, "q": -0.5}
    found = codes.duty(loaded)
    # I-to-Ib 1.5 ps long needs 1.2 ps off, six codes up; Q-to-Qb 1.5 ps short needs 1.0 ps on, four codes down
    assert found == {"duty_i": 38, "duty_q": 28}

    loaded["duty_comparator_offset_mv"] = {"i": 9.0, "q": -6.0}
    loaded["duty_comparator_trim_step_mv"] = {"i": 3.0, "q": 2.0}
    nearest = codes.nearest(loaded, "short", 8.0)
    assert (nearest["duty_i"], nearest["duty_q"]) == (38, 28)
    assert nearest["det_trims"][1:] == [-3, 3] and nearest["det_trims"][0] == nearest["det_trim"]


def test_a_failed_block_run_is_missing(tmp_path, monkeypatch):
    def broken(context, folder):
        raise kit.SimulationError("deck failed")

    def absent(context, folder):
        raise OSError("not there")

    monkeypatch.setattr(model_figures, "STAGES", {"pulses": broken, "detector": absent})
    context = kit.Context.create("tt", tmp_path, cells=[])
    raw, cpu, missing = model_figures.collect(context, tmp_path, report=lambda text: None, workers=1)
    assert set(missing) == {"pulses", "detector"}
    assert "deck failed" in missing["pulses"]
    assert "not there" in missing["detector"]
    assert cpu == {}


def test_every_bench_runs_its_own_stages(tmp_path, monkeypatch):
    runs = []

    def carry(context, folder):
        runs.append(Path(folder))
        return {"track_hold_carry": 0.01 * len(runs)}

    monkeypatch.setattr(model_figures, "STAGES", {"carry": carry})
    quiet = {"report": lambda text: None, "workers": 1}
    context = kit.Context.create("tt", tmp_path, cells=[])
    for number, bench in enumerate(("lane", "model"), start=1):
        raw, cpu, _ = model_figures.collect(context, tmp_path / bench, **quiet)
        assert raw["track_hold_carry"] == pytest.approx(0.01 * number) and cpu["carry"] >= 0
    assert runs == [tmp_path / "lane" / "carry", tmp_path / "model" / "carry"]


def test_saved_stages_are_reused(tmp_path, monkeypatch):
    (tmp_path / "stage_carry.json").write_text(json.dumps({"track_hold_carry": 0.02}))
    monkeypatch.setattr(model_figures, "STAGES", {"carry": None})
    context = kit.Context.create("tt", tmp_path, cells=[])
    raw, _, missing = model_figures.collect(context, tmp_path, reuse=True, report=lambda text: None)
    assert raw["track_hold_carry"] == 0.02 and not missing
    raw, _, missing = model_figures.collect(context, tmp_path, run=[], report=lambda text: None)
    assert missing == {"carry": "not run"}


def test_bench_skew_by_corner():
    corners = kit.corners(crossed=True)
    assert link_model.bench_skew_ps(corners["tt"]) == 8.0
    assert link_model.bench_skew_ps(corners["ff_cold"]) == 8.0
    assert link_model.bench_skew_ps(corners["ss_hot"]) == -8.0


def run_untrained(tmp_path, monkeypatch, capsys, figures_file):
    """The model stage on a figures file without the logic's training; returns its status and printed figures."""
    monkeypatch.setattr(link_model, "train", lambda *arguments: (None, "no harness in this test"))
    monkeypatch.setattr(link_model.link.Link, "phase_margin", lambda self, bits: (10.0, 20.0))
    monkeypatch.setattr(link_model.link, "RANDOM_PATTERN", 4 * 1024)

    class Arguments:
        figures = figures_file
        reuse = False

    status = link_model.run(Arguments, kit.Context.create("tt", tmp_path, cells=[]))
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_model_stage_without_training_prints_the_rest_and_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_untrained(tmp_path, monkeypatch, capsys, measured_with_ac(tmp_path))
    assert status == 1
    for mode in ("long", "short"):
        assert float(printed[f"eye_height_mv_{mode}"]) > 0
        assert f"training_us_{mode}" not in printed
        assert float(printed[f"log10_ber_{mode}"]) < -12
    assert "cpu_s" in printed
    assert float(printed["cpu_s_training"]) >= 0 and float(printed["cpu_s_link_long"]) >= 0
    summary = json.loads((tmp_path / "model" / "model_summary.json").read_text())
    assert summary["long"]["codes_source"] == "nearest codes"


def run_with_training(tmp_path, monkeypatch, trained, model_only=True):
    monkeypatch.setattr(link_model.link.Link, "phase_margin", lambda self, bits: (10.0, 20.0))
    monkeypatch.setattr(link_model.link, "RANDOM_PATTERN", 4 * 1024)
    monkeypatch.setattr("benches.logic.harness.train", lambda figures_file, mode, skew, folder: trained(mode))

    class Arguments:
        figures = measured_with_ac(tmp_path)
        reuse = False

    Arguments.model_only = model_only
    context = kit.Context.create("tt", tmp_path, cells=[])
    return link_model.run(Arguments, context)


def test_failed_training_is_a_result_of_the_model_bench(tmp_path, monkeypatch, capsys):
    def trained(mode):
        found = codes.nearest(figures.load(STANDIN), mode, 8.0)
        if mode == "long":
            return dict(found, passed=False, status=0x25, described="quadrature, failed", training_us=200.0)
        return dict(found, passed=True, status=0x17, described="done, passed", training_us=42.0)

    assert run_with_training(tmp_path, monkeypatch, trained) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "training_us_long" not in printed
    assert printed["training_passed_long"] == "0"
    assert float(printed["training_us_short"]) == 42.0
    assert printed["training_passed_short"] == "1"
    assert float(printed["log10_ber_long"]) < -12
    summary = json.loads((tmp_path / "model" / "model_summary.json").read_text())
    assert summary["long"]["codes_source"] == "nearest codes"
    assert summary["short"]["codes_source"] == "trained by the logic"


def test_failed_training_stops_the_lane_bench(tmp_path, monkeypatch):
    def trained(mode):
        return dict(codes.nearest(figures.load(STANDIN), mode, 8.0), passed=mode == "long", training_us=42.0)

    assert run_with_training(tmp_path, monkeypatch, trained, model_only=False) == 1
    assert run_with_training(tmp_path, monkeypatch, lambda mode: dict(trained(mode), passed=True), model_only=False) == 0


def test_training_without_a_verdict_is_a_bench_error(tmp_path, monkeypatch, capsys):
    def trained(mode):
        return dict(codes.nearest(figures.load(STANDIN), mode, 8.0), status=0x17, training_us=42.0)

    assert run_with_training(tmp_path, monkeypatch, trained) == 1
    assert run_with_training(tmp_path, monkeypatch, lambda mode: dict(trained(mode), passed="yes")) == 1
    assert "training_us_long" not in capsys.readouterr().out


def test_figures_without_the_ac_table_give_no_ber(tmp_path, monkeypatch, capsys):
    status, printed = run_untrained(tmp_path, monkeypatch, capsys, str(STANDIN))
    assert status == 1
    assert not [key for key in printed if key.startswith(("ber_", "log10_ber_", "eye_height_mv_"))]


def test_a_mode_without_a_whole_pulse_prints_no_ber_and_fails(tmp_path, monkeypatch, capsys):
    raw = json.loads(Path(measured_with_ac(tmp_path)).read_text())
    # the high boost's AC table does not meet the low-boost pulse, so short mode has no whole pulse
    raw["front_end_ac"]["low"] = raw["front_end_ac"]["high"]
    path = tmp_path / "figures_short_ac.json"
    path.write_text(json.dumps(raw))
    status, printed = run_untrained(tmp_path, monkeypatch, capsys, str(path))
    assert status == 1
    assert float(printed["eye_height_mv_long"]) > 0 and "cpu_s_link_long" in printed
    assert "eye_height_mv_short" not in printed and "log10_ber_short" not in printed


def merge_case(tmp_path, monkeypatch, corner="tt", detector=None):
    """A figures file to merge into, and the detector stage replaced by one that returns known figures."""
    raw = json.loads(STANDIN.read_text())
    raw.update(corner=corner, seed=model_figures.mismatch.current_seed(), run="an earlier run")
    target = tmp_path / "figures.json"
    target.write_text(json.dumps(raw))
    found = {"detector_gain_mv_per_ps": 7.0, "detector_null_ps": -0.4, "duty_gain_mv_per_ps": {"i": 2.5, "q": 2.7},
             "duty_null_ps": {"i": 0.2, "q": -0.1}}
    monkeypatch.setattr(model_figures, "STAGES", {**model_figures.STAGES,
                                                  "detector": detector or (lambda context, folder: found)})
    arguments = ["--corner", "tt", "--folder", str(tmp_path / "run"), "--stage", "detector", "--merge", str(target),
                 "--workers", "1"]
    return raw, target, found, arguments


def test_merge_takes_only_the_rerun_stages(tmp_path, monkeypatch, capsys):
    raw, target, found, arguments = merge_case(tmp_path, monkeypatch)
    assert model_figures.main(arguments) == 0
    written = figures.load(target)
    for key, value in found.items():
        assert written[key] == value
    assert written["pulse"] == figures.validate(raw)["pulse"]
    assert written["qbuf_duty_ps"] == raw["qbuf_duty_ps"]
    assert written["run"].startswith("an earlier run; stages detector taken from python3 -m benches.model_figures")
    assert "--merge" in written["run"] and "at commit" in written["run"]
    assert written["source"].endswith("benches.model_figures --corner tt")
    assert "cpu_s_detector = " in capsys.readouterr().out


def test_merge_into_another_corner_fails(tmp_path, monkeypatch, capsys):
    raw, target, _, arguments = merge_case(tmp_path, monkeypatch, corner="ss_hot")
    before = target.read_text()
    assert model_figures.main(arguments) == 1
    assert "corner 'ss_hot'" in capsys.readouterr().out and target.read_text() == before


def test_merge_with_a_failed_stage_fails(tmp_path, monkeypatch, capsys):
    def broken(context, folder):
        raise KeyError("pairs")

    raw, target, _, arguments = merge_case(tmp_path, monkeypatch, detector=broken)
    before = target.read_text()
    assert model_figures.main(arguments) == 1
    assert "missing detector" in capsys.readouterr().out and target.read_text() == before
    target.unlink()
    assert model_figures.main(arguments) == 1
    assert "no figures file" in capsys.readouterr().out


def test_stages_take_the_duty_figures(monkeypatch):
    pairs = {"fine": {"gain_mv_per_ps": 5.3, "null_ps": 0.1}, "duty_i": {"gain_mv_per_ps": 2.6, "null_ps": -0.2},
             "duty_q": {"gain_mv_per_ps": 2.7, "null_ps": 0.3}}
    monkeypatch.setattr(model_figures.quad_detector, "detector_figures",
                        lambda context, folder: {"gain_mv_per_ps": 5.3, "null_ps": 0.1, "pairs": pairs})
    found = model_figures.detector(None, None)
    assert found["duty_gain_mv_per_ps"] == {"i": 2.6, "q": 2.7} and found["duty_null_ps"] == {"i": -0.2, "q": 0.3}
    monkeypatch.setattr(model_figures.quad_detector, "detector_figures",
                        lambda context, folder: {"gain_mv_per_ps": 5.3, "null_ps": 0.1})
    with pytest.raises(KeyError):
        model_figures.detector(None, None)

    table = {"fine_ps": [0.0], "coarse_ps": [0.0], "path_skew_ps": [0.0] * 4,
             "duty_ps": {"i": [1.0, 0.0, -1.0], "q": [2.0, 0.0, -2.0]}}
    monkeypatch.setattr(model_figures.qbuf, "sampled_edge_table", lambda context, folder: table)
    assert model_figures.clock_path(None, None)["qbuf_duty_ps"] == table["duty_ps"]
    del table["duty_ps"]
    with pytest.raises(KeyError):
        model_figures.clock_path(None, None)

    servo_found = {"offset_mv": [], "trim_step_mv": [], "trim_range_mv": 80.0, "detector_offset_mv": 1.5,
                   "detector_trim_step_mv": 2.8, "duty_offset_mv": {"i": -4.0, "q": 6.0},
                   "duty_trim_step_mv": {"i": 2.9, "q": 2.7}}
    monkeypatch.setattr(model_figures.servo, "comparator_offsets", lambda context, folder, parallel: dict(servo_found))
    found = model_figures.comparators(None, None)
    assert found["duty_comparator_offset_mv"] == {"i": -4.0, "q": 6.0} and "missing" not in found
    assert found["duty_comparator_trim_step_mv"] == {"i": 2.9, "q": 2.7}
    servo_found.update(duty_offset_mv=None, missing="duty comparators: none")
    assert model_figures.comparators(None, None)["missing"] == "duty comparators: none"
