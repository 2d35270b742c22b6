import json

import pytest

from benches import lane_compare


def summary(held, errors=0, eye=200.0, positions=None, corner="tt", energy=0.38):
    positions = positions or list(range(44, 44 + len(held)))
    return {"corner": corner, "errors": errors, "bits": len(held), "eye_height_mv": eye, "energy_pj_per_bit": energy, "held_positions": positions,
            "held_mv": held, "held_bits": [1 if value > 0 else 0 for value in held],
            "cpu_s_by_stage": {"clock_path": 10.0, "transient_first": 400.0, "transient_second": 390.0, "replay": 2.0}}


def write(folder, mode, figures):
    (folder / f"lane_{mode}").mkdir(parents=True)
    (folder / f"lane_{mode}" / "lane_summary.json").write_text(json.dumps(figures))


HELD = [100.0 if index % 3 else -100.0 for index in range(127)]


def test_equal_runs_pass(tmp_path, capsys):
    for name, shift in (("reference", 0.0), ("candidate", 0.6)):
        for mode in lane_compare.MODES:
            write(tmp_path / name, mode, summary([value + shift for value in HELD], eye=200.0 + shift))
    assert lane_compare.main([str(tmp_path / "reference"), str(tmp_path / "candidate")]) == 0
    assert "held 0.60 mV rms" in capsys.readouterr().out


@pytest.mark.parametrize("change", ["held", "eye", "errors", "bits", "energy"])
def test_each_criterion_fails_a_run(change):
    reference = summary(HELD)
    held = [value + (1.2 if change == "held" else 0.0) for value in HELD]
    candidate = summary(held, errors=1 if change == "errors" else 0, eye=201.2 if change == "eye" else 200.0,
                        energy=0.3842 if change == "energy" else 0.3835)
    if change == "bits":
        candidate["bits"] = 126
    assert not lane_compare.compare(reference, candidate)["equal"]


def test_other_positions_or_corner_cannot_compare():
    with pytest.raises(lane_compare.CompareError):
        lane_compare.compare(summary(HELD), summary(HELD, positions=list(range(45, 172))))
    with pytest.raises(lane_compare.CompareError):
        lane_compare.compare(summary(HELD), summary(HELD, corner="ss_hot"))


def test_a_missing_run_fails(tmp_path):
    write(tmp_path / "reference", "long", summary(HELD))
    assert lane_compare.main([str(tmp_path / "reference"), str(tmp_path / "candidate"), "--modes", "long"]) == 1
