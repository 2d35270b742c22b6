import json
from pathlib import Path

import pytest

from benches import link_model, model_figures
from model import codes, figures
from simulation import kit

STANDIN = Path(__file__).parent / "cases" / "model_figures_tt_standin.json"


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


def test_model_stage_without_training_prints_the_rest_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(link_model, "train", lambda *arguments: (None, "no harness in this test"))
    monkeypatch.setattr(link_model.link.Link, "phase_margin", lambda self, bits: (10.0, 20.0))

    class Arguments:
        figures = str(STANDIN)
        reuse = False

    context = kit.Context.create("tt", tmp_path, cells=[])
    assert link_model.run(Arguments, context) == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for mode in ("long", "short"):
        assert float(printed[f"eye_height_mv_{mode}"]) > 0
        assert f"training_us_{mode}" not in printed
        assert float(printed[f"log10_ber_{mode}"]) < -12
    assert "cpu_s" in printed
    summary = json.loads((tmp_path / "model" / "model_summary.json").read_text())
    assert summary["long"]["codes_source"] == "nearest codes"
