import copy
import json
import math
from pathlib import Path

import pytest

from model import figures

STANDIN = Path(__file__).parent / "cases" / "model_figures_tt_standin.json"


@pytest.fixture(scope="module")
def raw():
    return json.loads(STANDIN.read_text())


def test_standin_loads(raw):
    loaded = figures.load(STANDIN)
    assert loaded["corner"] == "tt"
    assert len(loaded["qbuf_fine_ps"]) == 64
    assert loaded["pulse"]["long"]["step_ps"] == pytest.approx(1.0)


@pytest.mark.parametrize("key", ["comparator_offset_mv", "ctle_dac_mv", "pulse", "sample_phase_ps", "seed",
                                 "track_hold_kick", "track_hold_window_ps"])
def test_missing_figure_fails(raw, key):
    broken = copy.deepcopy(raw)
    del broken[key]
    with pytest.raises(figures.FiguresError, match=key):
        figures.validate(broken)


@pytest.mark.parametrize("change", [
    lambda data: data["comparator_offset_mv"][2].pop(),
    lambda data: data["comparator_offset_mv"][1].__setitem__(3, "12"),
    lambda data: data["comparator_trim_step_mv"][0].__setitem__(0, -2.7),
    lambda data: data.__setitem__("track_hold_carry", 0.9),
    lambda data: data.__setitem__("track_hold_kick", -0.6),
    lambda data: data.__setitem__("track_hold_window_ps", 100.0),
    lambda data: data.__setitem__("track_hold_window_ps", "217"),
    lambda data: data["qbuf_fine_ps"].__setitem__(0, 0.2),
    lambda data: data["ctle_dac_mv"]["low"]["bits_negative"].__setitem__(4, 47.0),
    lambda data: data["ctle_offset_mv"].__setitem__("middle", 1.0),
    lambda data: data["ctle_transfer"]["high"]["input_mv"].reverse(),
    lambda data: data["sample_phase_ps"].__setitem__("short", 5000.0),
    lambda data: data.__setitem__("wire_scale", True),
    lambda data: data.__setitem__("extra", 1),
])
def test_garbled_figure_fails(raw, change):
    broken = copy.deepcopy(raw)
    change(broken)
    with pytest.raises(figures.FiguresError):
        figures.validate(broken)


def test_unreadable_files_fail(tmp_path, raw):
    with pytest.raises(figures.FiguresError, match="no figures file"):
        figures.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(STANDIN.read_text()[:500])
    with pytest.raises(figures.FiguresError, match="not JSON"):
        figures.load(tmp_path / "cut.json")
    text = json.dumps(raw).replace('"detector_null_ps": 0.0', '"detector_null_ps": NaN')
    (tmp_path / "nan.json").write_text(text)
    with pytest.raises(figures.FiguresError):
        figures.load(tmp_path / "nan.json")


def test_save_round_trip(tmp_path, raw):
    saved = figures.save(raw, tmp_path / "figures.json")
    assert figures.load(tmp_path / "figures.json") == saved


def test_codes_to_offsets(raw):
    loaded = figures.validate(raw)
    loaded["ctle_offset_mv"]["high"] = 10.0
    loaded["ctle_dac_mv"]["high"] = {"bits": [1.0, 2.0, 4.0, 8.0, 16.0], "bits_negative": [-1.5, -3.0, -6.0, -12.0, -24.0]}
    assert figures.ctle_offset(loaded, "high", 0b000011) == pytest.approx(13.0)
    assert figures.ctle_offset(loaded, "high", 0b100011) == pytest.approx(5.5)
    assert figures.ctle_offset(loaded, "high", 0b110000) == pytest.approx(-14.0)

    assert figures.signed_code(0b100101) == 5
    assert figures.signed_code(0b000101) == -5
    loaded["comparator_offset_mv"][1][2] = -6.0
    loaded["comparator_trim_step_mv"][1][2] = 3.0
    assert figures.comparator_offset(loaded, 1, 2, 2) == pytest.approx(0.0)
    assert figures.comparator_offset(loaded, 1, 2, -1) == pytest.approx(-9.0)


def test_buffer_delay_adds_fine_and_coarse(raw):
    loaded = figures.validate(raw)
    expected = loaded["qbuf_fine_ps"][40] + loaded["qbuf_coarse_ps"][5]
    assert figures.qbuf_delay(loaded, 40, 5) == pytest.approx(expected)
    assert figures.qbuf_delay(loaded, 63, 8) > figures.qbuf_delay(loaded, 0, 0)
    with pytest.raises(ValueError):
        figures.qbuf_delay(loaded, 64, 0)
    assert math.isclose(figures.qbuf_delay(loaded, 0, 0), 0.0)


@pytest.mark.parametrize("key", figures.DUTY_KEYS)
def test_missing_duty_figure_fails(raw, key):
    broken = copy.deepcopy(raw)
    del broken[key]
    with pytest.raises(figures.FiguresError, match=key):
        figures.validate(broken)


@pytest.mark.parametrize("change", [
    lambda data: data["duty_gain_mv_per_ps"].pop("q"),
    lambda data: data["duty_gain_mv_per_ps"].__setitem__("i", -2.6),
    lambda data: data["duty_null_ps"].__setitem__("i", "0.1"),
    lambda data: data["duty_null_ps"].__setitem__("fine", 0.1),
    lambda data: data.__setitem__("duty_comparator_offset_mv", 3.0),
    lambda data: data["duty_comparator_trim_step_mv"].__setitem__("q", 0.0),
    lambda data: data["qbuf_duty_ps"]["i"].pop(),
    lambda data: data["qbuf_duty_ps"]["q"].__setitem__(32, 0.1),
    lambda data: data["qbuf_duty_ps"]["i"].reverse(),
    lambda data: data["qbuf_duty_ps"]["q"].__setitem__(7, None),
    lambda data: data["qbuf_duty_ps"].__setitem__("q", data["qbuf_duty_ps"]["q"][:32]),
])
def test_garbled_duty_figure_fails(raw, change):
    broken = copy.deepcopy(raw)
    change(broken)
    with pytest.raises(figures.FiguresError):
        figures.validate(broken)


def test_duty_codes_to_figures(raw):
    loaded = figures.validate(raw)
    loaded["qbuf_duty_ps"]["q"] = [0.3 * (32 - code) for code in range(64)]
    assert figures.duty_spacing(loaded, "q", 42) == pytest.approx(-3.0)
    assert figures.duty_spacing(loaded, "q", 32) == 0.0
    assert figures.duty_spacing(loaded, "i", 0) == pytest.approx(6.4)
    for pair, code in (("fine", 32), ("i", 64), ("q", -1)):
        with pytest.raises(ValueError):
            figures.duty_spacing(loaded, pair, code)

    loaded["duty_comparator_offset_mv"] = {"i": -7.0, "q": 4.0}
    loaded["duty_comparator_trim_step_mv"] = {"i": 2.0, "q": 3.0}
    assert figures.duty_comparator_offset(loaded, "i", 3) == pytest.approx(-1.0)
    assert figures.duty_comparator_offset(loaded, "q", -1) == pytest.approx(1.0)
