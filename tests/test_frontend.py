"""Front end: termination, CTLE and ladder, and the measurements their block runs use."""

import math

import numpy
import pytest

from simulation import kit
from benches.blocks import ctle, ladder, return_loss
from sizing import gmid

TT = kit.corners()["tt"]


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frontend")
    return kit.Context.create("tt", folder, ctle.cell_names())


# return loss

def test_return_loss_meets_specification_at_tt(tmp_path):
    assert return_loss.worst_db(TT, tmp_path) >= 12


@pytest.mark.parametrize("load, expected", [(75, 16.90), (150, 13.98)])
def test_return_loss_extraction_known_loads(tmp_path, load, expected):
    assert return_loss.worst_db(TT, tmp_path, load) == pytest.approx(expected, abs=0.05)


def test_return_loss_deck_without_receiver_block_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("title\n.param wire_scale=1\n.end\n")
    with pytest.raises(ValueError):
        return_loss.deck_text(TT, 75, deck)


# CTLE

def test_boost_pin_selects_more_peaking(context):
    peaking = {}
    for boost in (0, 1):
        values = ctle.run_ac(context, boost, context.folder)
        peaking[boost] = ctle.peaking_db(values["gain_dc"], values["gain_nyquist"])
    assert peaking[1] > peaking[0] + 3


def test_peaking_known_answer():
    assert ctle.peaking_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert ctle.peaking_db(1.0, 0.5) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("gains", [(0, 1), (1, -1), (float("nan"), 1), (1, float("inf"))])
def test_peaking_rejects_bad_gains(gains):
    with pytest.raises(ValueError):
        ctle.peaking_db(*gains)


def tanh_compression(scale, swing, drop_db=1.0):
    """Output peak-to-peak of swing*tanh(vin/scale) at its 1 dB static compression point."""
    limit = 10 ** (-drop_db / 20)
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > limit:
            low = middle
        else:
            high = middle
    return 2 * swing * math.tanh(low)


def test_compression_point_of_tanh():
    vin = numpy.linspace(-0.6, 0.6, 1201)
    vout = 0.3 * numpy.tanh(vin / 0.2)
    assert ctle.compression_point(vin, vout) == pytest.approx(tanh_compression(0.2, 0.3), rel=2e-3)


def test_compression_point_adds_unequal_sides_and_ignores_offset():
    vin = numpy.linspace(-1.2, 1.2, 2401)
    narrow = 0.3 * numpy.tanh(vin / 0.2)
    wide = 0.6 * numpy.tanh(vin / 0.4)
    expected = tanh_compression(0.4, 0.6) / 2 + tanh_compression(0.2, 0.3) / 2
    for lopsided in (numpy.where(vin > 0, wide, narrow), numpy.where(vin < 0, wide, narrow)):
        assert ctle.compression_point(vin, lopsided + 0.05) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("case", ["short", "mismatch", "nan", "falling", "linear", "one_sided"])
def test_compression_point_rejects_bad_sweeps(case):
    vin = numpy.linspace(-0.6, 0.6, 101)
    vout = 0.3 * numpy.tanh(vin / 0.2)
    if case == "short":
        vin, vout = vin[:3], vout[:3]
    elif case == "mismatch":
        vout = vout[:-1]
    elif case == "nan":
        vout = vout.copy()
        vout[10] = numpy.nan
    elif case == "falling":
        vin, vout = vin[::-1], vout[::-1]
    elif case == "linear":
        vout = 0.5 * vin
    elif case == "one_sided":
        vin, vout = vin[50:], vout[50:]
    with pytest.raises(ValueError):
        ctle.compression_point(vin, vout)


def test_code_bits():
    assert ctle.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert ctle.code_bits(5) == [1, 0, 1, 0, 0, 0]
    assert ctle.code_bits(-8) == [0, 0, 0, 1, 0, 1]
    assert ctle.code_bits(31) == [1, 1, 1, 1, 1, 0]
    assert ctle.code_bits(-16) == [0, 0, 0, 0, 1, 1]
    for bad in (32, -32, 1.5, "3", True):
        with pytest.raises(ValueError):
            ctle.code_bits(bad)


def test_dac_figures_known_answer():
    outputs = {code: 0.004 * code + (0.001 if code > 0 else 0.0) for code in ctle.DAC_CODES}
    figures = ctle.dac_figures(outputs)
    assert figures["step"] == pytest.approx((0.125 + 0.124) / 62)
    assert figures["range"] == pytest.approx(0.124)
    assert figures["largest_step"] == pytest.approx(0.005)
    assert figures["positive_raises"]
    flipped = ctle.dac_figures({code: -value for code, value in outputs.items()})
    assert not flipped["positive_raises"]
    assert flipped["range"] == pytest.approx(0.124)


@pytest.mark.parametrize("case", ["missing", "nan", "not_monotonic"])
def test_dac_figures_rejects_bad_input(case):
    outputs = {code: 0.003 * code for code in ctle.DAC_CODES}
    if case == "missing":
        del outputs[7]
    elif case == "nan":
        outputs[3] = float("nan")
    else:
        outputs[3], outputs[4] = outputs[4], outputs[3]
    with pytest.raises(ValueError):
        ctle.dac_figures(outputs)


def table_outputs(offset, positive, negative):
    """Ideal DC outputs (V) at the table's codes from an offset and per-bit shifts (mV)."""
    outputs = {0: offset / 1e3}
    for bit in range(ctle.DAC_BITS):
        outputs[1 << bit] = (offset + positive[bit]) / 1e3
        outputs[-(1 << bit)] = (offset + negative[bit]) / 1e3
    return outputs


def test_offset_table_from_outputs():
    positive = [4.0, 8.0, 16.0, 32.0, 64.0]
    negative = [-4.5, -9.0, -18.0, -36.0, -72.0]
    outputs = {"high": table_outputs(-30.0, positive, negative), "low": table_outputs(12.0, negative, positive)}
    table = ctle.table_from_outputs(outputs)
    assert table["high"]["offset_mv"] == pytest.approx(-30.0)
    assert table["high"]["bits"] == pytest.approx(positive)
    assert table["high"]["bits_negative"] == pytest.approx(negative)
    assert table["low"]["bits"] == pytest.approx(negative)
    assert table["low"]["offset_mv"] == pytest.approx(12.0)


@pytest.mark.parametrize("case", ["missing_code", "missing_boost", "nan"])
def test_offset_table_rejects_bad_outputs(case):
    outputs = {name: table_outputs(1.0, [4.0] * 5, [-4.0] * 5) for name in ("high", "low")}
    if case == "missing_code":
        del outputs["high"][-8]
    elif case == "missing_boost":
        del outputs["low"]
    else:
        outputs["low"][2] = float("nan")
    with pytest.raises((KeyError, ValueError)):
        ctle.table_from_outputs(outputs)


def test_best_code_cancels_offset_with_the_right_sign():
    entry = {"offset_mv": -30.0, "bits": [4.0, 8.0, 16.0, 32.0, 64.0], "bits_negative": [-4.0, -8.0, -16.0, -32.0, -64.0]}
    code = ctle.best_code(entry)
    assert code in (7, 8)
    assert abs(ctle.predicted_mv(entry, code)) == pytest.approx(2.0)
    flipped = {"offset_mv": 30.0, "bits": entry["bits"], "bits_negative": entry["bits_negative"]}
    assert ctle.best_code(flipped) in (-7, -8)


def test_best_code_uses_each_sign_own_bits():
    # the negative side is half as strong, so +40 mV takes a larger magnitude than -40 mV
    entry = {"offset_mv": 40.0, "bits": [4.0, 8.0, 16.0, 32.0, 64.0], "bits_negative": [-2.0, -4.0, -8.0, -16.0, -32.0]}
    assert ctle.best_code(entry) == -20
    entry = {"offset_mv": -40.0, "bits": entry["bits"], "bits_negative": entry["bits_negative"]}
    assert ctle.best_code(entry) == 10


def test_best_code_follows_uneven_bits():
    # bit 4 short by 6 mV: 15 (60 mV) beats 16 (58 mV) for an offset of -59.5 mV only when the table is used
    entry = {"offset_mv": -59.5, "bits": [4.0, 8.0, 16.0, 32.0, 58.0], "bits_negative": [-4.0] * 5}
    assert ctle.best_code(entry) == 15
    entry["offset_mv"] = -58.2
    assert ctle.best_code(entry) == 16


@pytest.mark.parametrize("key, value", [("bits", [4.0] * 4), ("bits_negative", [4.0, 8.0, float("nan"), 1.0, 1.0]),
                                        ("offset_mv", float("inf"))])
def test_best_code_rejects_garbled_table(key, value):
    entry = {"offset_mv": 1.0, "bits": [4.0] * 5, "bits_negative": [-4.0] * 5}
    entry[key] = value
    with pytest.raises(ValueError):
        ctle.best_code(entry)


def test_fixed_seed_table_signs_and_weights(context):
    table = ctle.offset_table(context, context.folder)
    for name in ("high", "low"):
        bits, negative = numpy.array(table[name]["bits"]), numpy.array(table[name]["bits_negative"])
        assert numpy.all(bits > 2.5) and numpy.all(bits < 120)
        assert numpy.all(negative < 0)
        assert bits[1:] / bits[:-1] == pytest.approx(numpy.full(4, 2.0), rel=0.2)
        assert -negative == pytest.approx(bits, rel=0.1)
        assert abs(table[name]["offset_mv"]) < 100


def test_modes_pair_each_channel_with_its_boost():
    assert {mode: (channel, boost) for mode, channel, boost in ctle.MODES} == {
        "long": ("channel_long_ladder", 1), "short": ("channel_short_ladder", 0)}


def test_series_rc_known_answer():
    resistance, capacitance = 100.0, 50e-15
    impedance = resistance + 1 / (2j * math.pi * 4e9 * capacitance)
    assert ctle.series_rc(impedance, 4e9) == pytest.approx((resistance, capacitance))


@pytest.mark.parametrize("impedance", [complex(100, 50), complex(-5, -100), complex(float("nan"), -100)])
def test_series_rc_rejects_non_capacitive_load(impedance):
    with pytest.raises(ValueError):
        ctle.series_rc(impedance, 4e9)


# ladder

def test_tap_spacings_known_answer():
    levels = dict(zip(ladder.TAP_ORDER, [0.40, 0.42, 0.44, 0.46, 0.48, 0.50, 0.53]))
    spacings = ladder.tap_spacings(levels)
    assert spacings.min() == pytest.approx(0.02)
    assert spacings.max() == pytest.approx(0.03)


@pytest.mark.parametrize("case", ["missing", "swapped", "nan"])
def test_tap_spacings_rejects_bad_levels(case):
    levels = dict(zip(ladder.TAP_ORDER, [0.40, 0.42, 0.44, 0.46, 0.48, 0.50, 0.52]))
    if case == "missing":
        del levels["p2"]
    elif case == "swapped":
        levels["m3"], levels["p3"] = levels["p3"], levels["m3"]
    else:
        levels["r0"] = float("nan")
    with pytest.raises(ValueError):
        ladder.tap_spacings(levels)


def test_kick_figures_known_answer():
    time = numpy.linspace(0, 2e-9, 2001)
    start = 0.5e-9
    deviation = numpy.where(time >= start, -2e-3 * numpy.exp(-(time - start) / 100e-12), 0.0)
    peak, left = ladder.kick_figures(time, deviation, start)
    assert peak == pytest.approx(2e-3, rel=1e-3)
    assert left == pytest.approx(2e-3 * math.exp(-2.5), rel=1e-2)
    with pytest.raises(ValueError):
        ladder.kick_figures(time[:1500], deviation[:1500], 1.3e-9)
    with pytest.raises(ValueError):
        ladder.kick_figures(time, deviation[:-1], start)


def test_ladder_center_tracks_ctle_common_mode(context):
    values = ladder.run_levels(context, context.folder)
    assert abs(values["ladder_center"] - values["ctle_cm"]) < 10e-3
    spacings = ladder.tap_spacings({tap: values[f"tap_{tap}"] for tap in ladder.TAP_ORDER})
    assert spacings == pytest.approx(numpy.full(6, 0.02), abs=2e-3)


# gm/ID tables

def test_gmid_table_reads_back(tmp_path):
    rows = numpy.array([[0.1, 1e-7, 25, 40, 10], [0.3, 5e-6, 15, 30, 200], [0.5, 2e-5, 8, 15, 300]])
    path = tmp_path / "table.csv"
    gmid.write_csv(path, rows)
    data = gmid.read_csv(path)
    assert data["gm_id"][1] == pytest.approx(15)
    assert gmid.at_gm_id(data, 15)["vgs"] == pytest.approx(0.3)
    with pytest.raises(ValueError):
        gmid.at_gm_id(data, 40)


def test_gmid_table_rejects_garbled_file(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("vgs,id\n0.1,2\n")
    with pytest.raises(ValueError):
        gmid.read_csv(path)
    with pytest.raises(FileNotFoundError):
        gmid.read_csv(tmp_path / "absent.csv")
