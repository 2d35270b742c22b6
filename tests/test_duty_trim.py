import json
from pathlib import Path

import numpy
import pytest

from benches.blocks import clock_path, qbuf
from benches.blocks.qbuf import MeasurementError

PS = 1e-12
CASE = json.loads((Path(__file__).parent / "cases" / "duty_bank_model.json").read_text())


def model_change(code, scale=1.0):
    """The spacing change at code against 32 for the bank of the case file: negative for D > 32."""
    load = sum(share * (((code >> bit) & 1) - ((32 >> bit) & 1)) for bit, share in enumerate(CASE["shares_ps"]))
    load *= -scale
    quadratic, cubic = CASE["quadratic_per_ps"] / scale, CASE["cubic_per_ps2"] / scale ** 2
    return load + quadratic * load ** 2 + cubic * load ** 3


def samples(scale=1.0):
    return {code: model_change(code, scale) for code in qbuf.EDGE_DUTY_CODES}


# duty curve from a few codes

def test_duty_curve_rebuilds_every_code_of_a_known_bank():
    curve, residual = qbuf.duty_curve(samples())
    expected = [model_change(code) for code in range(64)]
    assert curve == pytest.approx(expected, abs=2e-4)
    assert residual < 1e-4
    assert curve[32] == 0.0
    assert curve[63] < 0 < curve[0]


def test_duty_curve_of_a_linear_bank_is_a_straight_line():
    values = {code: -0.2 * (code - 32) for code in qbuf.EDGE_DUTY_CODES}
    curve, residual = qbuf.duty_curve(values)
    assert curve == pytest.approx([-0.2 * (code - 32) for code in range(64)], abs=1e-6)
    assert residual < 1e-6


def test_duty_curve_follows_a_reversed_bank():
    curve, _ = qbuf.duty_curve({code: -value for code, value in samples().items()})
    assert curve == pytest.approx([-model_change(code) for code in range(64)], abs=2e-4)


def test_duty_curve_rejects_one_bit_of_the_wrong_sign():
    values = samples()
    values[36] = -values[36]
    with pytest.raises(MeasurementError):
        qbuf.duty_curve(values)


@pytest.mark.parametrize("dropped", [33, 0, 31])
def test_duty_curve_needs_every_code(dropped):
    values = samples()
    del values[dropped]
    with pytest.raises(MeasurementError):
        qbuf.duty_curve(values)


def test_duty_curve_rejects_a_dead_bank_and_nan():
    with pytest.raises(MeasurementError):
        qbuf.duty_curve({code: 0.0 for code in qbuf.EDGE_DUTY_CODES})
    values = samples()
    values[63] = float("nan")
    with pytest.raises(MeasurementError):
        qbuf.duty_curve(values)


# duty tables from slice delays

def slice_rows(i_scale, q_scale):
    """Slice delays (I, Q, Ib, Qb) at each duty code: the duty moves I later and Ib earlier by half the change."""
    center = numpy.array(CASE["center_delays_ps"]) * PS
    rows = []
    for code in qbuf.EDGE_DUTY_CODES:
        i_change, q_change = model_change(code, i_scale) * PS, model_change(code, q_scale) * PS
        rows.append(center + numpy.array([-i_change / 2, -q_change / 2, i_change / 2, q_change / 2]))
    return center, numpy.array(rows)


def test_duty_tables_take_each_buffer_from_its_own_slices():
    ratio = CASE["q_over_i"]
    center, rows = slice_rows(1.0, ratio)
    tables = qbuf.duty_tables(center, rows)
    assert [value / PS for value in tables["i"]] == pytest.approx([model_change(code) for code in range(64)], abs=2e-4)
    assert [value / PS for value in tables["q"]] == pytest.approx([model_change(code, ratio) for code in range(64)],
                                                                  abs=2e-4)
    assert tables["i"][63] < 0 and tables["q"][63] < tables["i"][63]


def test_duty_tables_see_swapped_slices():
    center, rows = slice_rows(1.0, 1.0)
    tables = qbuf.duty_tables(center[[2, 1, 0, 3]], rows[:, [2, 1, 0, 3]])
    assert tables["i"][63] > 0 and tables["q"][63] < 0


def test_duty_tables_need_every_row():
    center, rows = slice_rows(1.0, 1.0)
    with pytest.raises(MeasurementError):
        qbuf.duty_tables(center, rows[:-1])
    with pytest.raises(MeasurementError):
        qbuf.duty_tables(center[:3], rows)


# duty block run

def duty_rows(step_fall, step_rise, base=60 * PS):
    """Each chain moves by half the skew step a code, OUTP later and OUTN earlier."""
    return [{"p_rise": base + step_rise * code / 2, "p_fall": base + step_fall * code / 2,
             "n_rise": base - step_rise * code / 2, "n_fall": base - step_fall * code / 2} for code in range(64)]


def test_duty_figures_known_answer():
    results = qbuf.duty_figures(duty_rows(0.2 * PS, 0.21 * PS), duty_rows(0.1 * PS, 0.11 * PS))
    assert results["duty_step_fall_ps"] == pytest.approx(0.2)
    assert results["least_duty_step_fall_ps"] == pytest.approx(0.2)
    assert results["duty_range_late_ps"] == pytest.approx(0.2 * 31)
    assert results["duty_range_early_ps"] == pytest.approx(-0.2 * 32)
    assert results["duty_range_each_way_ps"] == pytest.approx(0.2 * 31)
    assert results["outp_fall_share"] == pytest.approx(0.5)
    assert results["duty_mismatch_pct"] == pytest.approx(100 * 0.01 / 0.105)
    assert results["delay_at_32_ps"] == pytest.approx(60)


def test_duty_figures_of_a_reversed_bank_show_negative_steps():
    results = qbuf.duty_figures(duty_rows(-0.2 * PS, -0.2 * PS), duty_rows(-0.1 * PS, -0.1 * PS))
    assert results["least_duty_step_fall_ps"] == pytest.approx(-0.2)
    assert results["duty_range_each_way_ps"] == pytest.approx(-0.2 * 32)


def test_duty_figures_need_64_codes():
    with pytest.raises(MeasurementError):
        qbuf.duty_figures(duty_rows(0.2 * PS, 0.2 * PS)[:63], duty_rows(0.1 * PS, 0.1 * PS))


def test_duty_settings_repeat_the_big_switches():
    settings = qbuf.duty_settings()
    codes = [code for _, _, code in settings]
    assert sorted(set(codes)) == list(range(64))
    assert codes.count(32) == 2 and codes.count(16) == 2 and codes.count(33) == 1
    assert all(fine == 32 and coarse == 4 for fine, coarse, _ in settings)


def test_duty_bits_and_sources():
    assert qbuf.duty_bits(37) == {"DUTY5": 1, "DUTY4": 0, "DUTY3": 0, "DUTY2": 1, "DUTY1": 0, "DUTY0": 1}
    for bad in (-1, 64, 2.0):
        with pytest.raises(ValueError):
            qbuf.duty_bits(bad)
    lines, pins = qbuf.control_sources([(0, 4), (0, 4, 5)])
    assert pins[-6:] == [f"duty{bit}" for bit in range(5, -1, -1)]
    assert lines[pins.index("duty5")].startswith("Vduty5 duty5 0 PWL(0 {1*vdd}")
    assert lines[pins.index("duty0")].endswith("{1*vdd})")


def test_clock_path_duty_pins():
    value = clock_path.code_levels(5, 3, 8, 40, 7)
    assert [value[f"dutyi{bit}"] for bit in range(6)] == [0, 0, 0, 1, 0, 1]
    assert [value[f"dutyq{bit}"] for bit in range(6)] == [1, 1, 1, 0, 0, 0]
    assert clock_path.code_levels(5, 3, 8)["dutyi5"] == 1
    with pytest.raises(ValueError):
        clock_path.code_levels(5, 3, 8, 64, 0)
    assert clock_path.bank_pins("q")[-6:] == [f"dutyq{bit}" for bit in range(5, -1, -1)]
    held = clock_path.deck(0.0, [(32, 4, 4)], external_codes=True, duty=(33, 31))
    assert "Vdutyi0 dutyi0 0 {1*vdd}" in held and "Vdutyq5 dutyq5 0 {0*vdd}" in held
    assert not any(line.startswith("Vdutyi") for line in clock_path.deck(0.0, [(32, 4, 4)], external_codes=True,
                                                                           external_duty=True))
