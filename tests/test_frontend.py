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
    assert ctle.code_bits(0) == [0, 0, 0, 0, 0]
    assert ctle.code_bits(5) == [1, 0, 1, 0, 0]
    assert ctle.code_bits(-8) == [0, 0, 0, 1, 1]
    for bad in (16, -16, 1.5, "3"):
        with pytest.raises(ValueError):
            ctle.code_bits(bad)


def test_dac_figures_known_answer():
    outputs = {code: 0.003 * code + (0.001 if code > 0 else 0.0) for code in ctle.DAC_CODES}
    figures = ctle.dac_figures(outputs)
    assert figures["step"] == pytest.approx((0.046 + 0.045) / 30)
    assert figures["range"] == pytest.approx(0.045)
    assert figures["largest_step"] == pytest.approx(0.004)
    assert figures["positive_raises"]
    flipped = ctle.dac_figures({code: -value for code, value in outputs.items()})
    assert not flipped["positive_raises"]
    assert flipped["range"] == pytest.approx(0.045)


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
