import numpy
import pytest

from simulation import kit
from benches.blocks import clkbuf, qbuf
from benches.blocks.qbuf import MeasurementError

PS = 1e-12


def square(time, rises, falls, vdd=0.7, edge=10 * PS):
    """Trapezoid wave with the given mid-level rise and fall times."""
    wave = numpy.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = numpy.clip((time - rise) / edge + 0.5, 0, 1)
        down = numpy.clip((time - fall) / edge + 0.5, 0, 1)
        wave += up - down
    return vdd * wave


# edge measurement

def test_crossings_of_a_ramp():
    time = numpy.arange(0, 1001) * PS
    wave = square(time, [200 * PS], [700 * PS], vdd=1.0, edge=40 * PS)
    assert qbuf.crossings(time, wave, 0.5, "rise") == pytest.approx([200 * PS], abs=0.01 * PS)
    assert qbuf.crossings(time, wave, 0.5, "fall") == pytest.approx([700 * PS], abs=0.01 * PS)
    assert qbuf.crossings(time, wave, 0.25, "rise") == pytest.approx([190 * PS], abs=0.01 * PS)
    assert qbuf.crossings(time, wave, 0.25, "fall") == pytest.approx([710 * PS], abs=0.01 * PS)


def test_crossings_of_a_sine():
    time = numpy.linspace(0, 2e-9, 4001)
    wave = numpy.sin(2 * numpy.pi * 1e9 * time)
    assert qbuf.crossings(time, wave, 0.0, "fall") == pytest.approx([0.5e-9, 1.5e-9], abs=0.01 * PS)
    assert qbuf.crossings(time, wave, 0.5, "rise") == pytest.approx([1e-9 / 12, 1e-9 * 13 / 12], abs=0.05 * PS)


@pytest.mark.parametrize("time, wave, direction", [
    ([0, 1, 2], [0, numpy.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([], [], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_reject_garbage(time, wave, direction):
    with pytest.raises(MeasurementError):
        qbuf.crossings(time, wave, 0.5, direction)


def test_first_after_picks_the_window_and_fails_when_empty():
    edges = numpy.array([10, 20, 30]) * PS
    assert qbuf.first_after(edges, 15 * PS, 10 * PS) == pytest.approx(20 * PS)
    assert qbuf.first_after(edges, 20 * PS, 1 * PS) == pytest.approx(20 * PS)
    with pytest.raises(MeasurementError):
        qbuf.first_after(edges, 31 * PS, 100 * PS)


def test_edge_table_reads_each_setting():
    entries = 3
    time = numpy.arange(0, (qbuf.WARMUP_PERIODS + entries + 1) * 500 + 1, 0.5) * PS
    rise_delay = numpy.array([30, 40, 55]) * PS
    fall_delay = numpy.array([32, 43, 59]) * PS
    source_rise = [(qbuf.WARMUP_PERIODS + index) * qbuf.PERIOD + qbuf.SOURCE_DELAY + qbuf.EDGE / 2
                   for index in range(entries)]
    outp = square(time, [at + delay for at, delay in zip(source_rise, rise_delay)],
                  [at + qbuf.PERIOD / 2 + delay for at, delay in zip(source_rise, fall_delay)])
    # OUTN rises after the source fall and falls after the source rise
    outn = 0.7 - square(time, [at + 1 * PS for at in source_rise],
                        [at + qbuf.PERIOD / 2 + 2 * PS for at in source_rise])
    table = qbuf.edge_table(time, [outp, outn], entries, 0.7)
    assert [row["p_rise"] for row in table] == pytest.approx(list(rise_delay), abs=0.01 * PS)
    assert [row["p_fall"] for row in table] == pytest.approx(list(fall_delay), abs=0.01 * PS)
    assert [row["n_fall"] for row in table] == pytest.approx([1 * PS] * entries, abs=0.01 * PS)
    assert [row["n_rise"] for row in table] == pytest.approx([2 * PS] * entries, abs=0.01 * PS)


def test_worst_step_in_both_orders():
    assert qbuf.worst_step([0.0, 0.2, 0.9, 1.0]) == pytest.approx((0.7, 0.1))
    assert qbuf.worst_step([1.0, 0.9, 0.2, 0.0]) == pytest.approx((0.7, -0.7))
    assert qbuf.worst_step([0.0, 0.3, 0.2]) == pytest.approx((0.3, -0.1))
    with pytest.raises(MeasurementError):
        qbuf.worst_step([1.0])


def test_mismatch_percent():
    assert qbuf.mismatch_percent(10.0, 9.0) == pytest.approx(100 / 9.5)
    assert qbuf.mismatch_percent(9.0, 10.0) == pytest.approx(100 / 9.5)
    assert qbuf.mismatch_percent(-10.0, -9.0) == pytest.approx(100 / 9.5)
    with pytest.raises(MeasurementError):
        qbuf.mismatch_percent(1.0, -1.0)


def synthetic_rows(unit, cell, fall_scale=1.0, base=40 * PS):
    """Rows of a buffer whose delay is exactly linear in code: unit a fine step, cell a coarse cell."""
    def row(fine, cells):
        rise = base + unit * fine + cell * cells
        return {"p_rise": rise, "p_fall": base + fall_scale * (rise - base) + 0.3 * PS,
                "n_rise": rise, "n_fall": base + fall_scale * (rise - base) + 0.3 * PS}
    fine_rows = [row(code, qbuf.CENTER_COARSE) for code in range(qbuf.FINE_MAX + 1)]
    coarse_rows = [row(fine, cells) for fine, cells in qbuf.coarse_settings()]
    return fine_rows, coarse_rows


def test_figures_of_a_linear_buffer():
    results = qbuf.figures(*synthetic_rows(0.2 * PS, 5.0 * PS))
    assert results["relative_fine_step_fall_ps"] == pytest.approx(0.4)
    assert results["least_fine_step_fall_ps"] == pytest.approx(0.4)
    assert results["fine_range_fall_ps"] == pytest.approx(0.4 * 63)
    assert results["coarse_to_fine_ratio"] == pytest.approx(10.0 / (0.4 * 63))
    assert results["total_relative_range_ps"] == pytest.approx(0.2 * 63 + 5.0 * 8)
    assert results["range_early_ps"] == pytest.approx(-(0.2 * 63 + 5.0 * 8))
    assert results["mismatch_fine_pct"] == pytest.approx(0.0, abs=1e-9)
    assert results["duty_error_ps"] == pytest.approx(0.3)
    assert results["i_to_ib_error_ps"] == pytest.approx(0.0, abs=1e-9)


def test_figures_see_a_fall_edge_that_tunes_less():
    results = qbuf.figures(*synthetic_rows(0.2 * PS, 5.0 * PS, fall_scale=0.9))
    assert results["mismatch_fine_pct"] == pytest.approx(100 * 0.1 / 0.95)
    assert results["mismatch_total_pct"] == pytest.approx(100 * 0.1 / 0.95)


def test_figures_of_a_reversed_bank_show_negative_steps():
    results = qbuf.figures(*synthetic_rows(-0.2 * PS, 5.0 * PS))
    assert results["least_fine_step_fall_ps"] == pytest.approx(-0.4)


def test_fine_settings_repeat_the_big_switches_and_keep_the_second():
    settings = qbuf.fine_settings()
    codes = [code for code, _ in settings]
    assert sorted(set(codes)) == list(range(64))
    assert codes.count(32) == 2 and codes.count(4) == 2 and codes.count(2) == 1 and codes.count(6) == 1
    rows = qbuf.settled(settings, list(range(len(settings))))
    assert len(rows) == 64
    assert rows[4] == codes.index(4) + 1 and rows[3] == codes.index(3)


def test_code_bits():
    assert qbuf.fine_bits(37) == {"FINE5": 1, "FINE4": 0, "FINE3": 0, "FINE2": 1, "FINE1": 0, "FINE0": 1}
    assert qbuf.coarse_bits(3) == {f"COARSE{cell}": int(cell < 3) for cell in range(8)}
    for bad in (-1, 64, 2.0, "7"):
        with pytest.raises(ValueError):
            qbuf.fine_bits(bad)
    with pytest.raises(ValueError):
        qbuf.coarse_bits(9)


def clock_waves(cmp_delay=30 * PS, ckb_delay=1 * PS):
    """CKIN at 2 GHz, CK 20 ps behind it, CKB the complement of CK, CKCMP the complement of CKIN."""
    time = numpy.arange(0, (clkbuf.PERIODS + 1) * 500 + 1, 0.5) * PS
    starts = [period * clkbuf.PERIOD + clkbuf.SOURCE_DELAY + 40 * PS for period in range(clkbuf.PERIODS + 1)]
    ckin = square(time, starts, [start + 250 * PS for start in starts])
    ck = square(time, [start + 20 * PS for start in starts], [start + 270 * PS for start in starts])
    ckb = 0.7 - square(time, [start + 20 * PS for start in starts], [start + 270 * PS + ckb_delay for start in starts])
    ckcmp = square(time, [start - 250 * PS + cmp_delay for start in starts],
                   [start + 10 * PS for start in starts])
    return time, [ckin, ck, ckb, ckcmp]


def test_clock_edges_known_answer():
    time, waves = clock_waves()
    results = clkbuf.measure_edges(time, waves, 0.7)
    assert results["ck_ckb_skew_ps"] == pytest.approx(1.0, abs=0.01)
    assert results["ck_fall_to_ckcmp_rise_ps"] == pytest.approx(10.0, abs=0.01)
    assert results["ck_off_to_ckcmp_start_ps"] == pytest.approx(10.0 - 8.0, abs=0.01)
    assert results["ckcmp_fall_to_ck_rise_ps"] == pytest.approx(10.0, abs=0.01)
    assert results["ckin_to_ck_fall_ps"] == pytest.approx(20.0, abs=0.01)
    assert results["ck_ckb_cross_fraction"] == pytest.approx(0.5 - 0.1 * 0.5 / 1.0, abs=0.01)


def test_clock_edges_catch_an_early_comparator_clock():
    time, waves = clock_waves(cmp_delay=10 * PS)
    results = clkbuf.measure_edges(time, waves, 0.7)
    assert results["ck_fall_to_ckcmp_rise_ps"] == pytest.approx(-10.0, abs=0.01)


def test_crossing_point_known_answer():
    time = numpy.arange(0, 101) * PS
    falling = numpy.clip(1.0 - (time - 40 * PS) / (20 * PS), 0, 1)
    rising = numpy.clip((time - 44 * PS) / (20 * PS), 0, 1)
    when, level = clkbuf.crossing_point(time, falling, rising, 0, 100 * PS)
    assert when == pytest.approx(52 * PS, abs=0.01 * PS)
    assert level == pytest.approx(0.4, abs=0.001)
    with pytest.raises(MeasurementError):
        clkbuf.crossing_point(time, rising, falling, 0, 100 * PS)


def test_hold_window_must_hold_samples():
    time = numpy.arange(0, 100) * PS
    waves = [numpy.zeros(100)] * 4
    with pytest.raises(MeasurementError):
        clkbuf.measure_hold(time, waves, 0.7)


# transistor runs at the typical corner

@pytest.fixture(scope="module")
def context():
    return kit.Context.create("tt", None, ["qbuf", "clkbuf"])


def test_more_fine_code_gives_a_later_edge(context, tmp_path):
    settings = [(0, 4), (1, 4), (2, 4), (4, 4), (8, 4), (16, 4), (32, 4), (0, 5)]
    rows, _ = qbuf.simulate(context, settings, tmp_path)
    for key in ("p_rise", "p_fall", "n_rise", "n_fall"):
        delay = numpy.array([row[key] for row in rows])
        weights = delay[1:7] - delay[0]
        assert numpy.all(weights > 0), key
        # each bit near twice the one below it, so a swapped or missing bit fails
        assert weights[1:] / weights[:-1] == pytest.approx([2.0] * 5, rel=0.25), key
        assert delay[7] - delay[0] > 20 * weights[0], key


def test_clkbuf_hold_and_comparator_clock(context, tmp_path):
    test_context = kit.Context.create("tt", None, clkbuf.cell_names(False))
    time, waves, _ = clkbuf.run_waves(test_context, tmp_path, real=False)
    _, ck, ckb, ckcmp = waves
    vdd = test_context.corner.vdd
    hold = clkbuf.measure_hold(time, waves, vdd)
    assert hold["hold_ck_peak_mv"] < 50
    assert hold["hold_ckb_dip_mv"] < 50
    assert hold["hold_ckcmp_rises"] == clkbuf.HOLD_UNTIL - clkbuf.HOLD_FROM

    # CKCMP is never high while CK is high
    settled = time > clkbuf.PERIOD
    assert not numpy.any((ckcmp[settled] > vdd / 2) & (ck[settled] > vdd / 2))
    edges = clkbuf.measure_edges(time, waves, vdd)
    assert edges["ck_fall_to_ckcmp_rise_ps"] > 0
    assert abs(edges["ck_ckb_skew_ps"]) < 5


# plate ties

def untied_plates(text):
    """Plates of the transmission gates on tuned nodes, and those of them with no NMOS to VSS that the
    gate's open level turns on."""
    devices = [line.split()[:6] for line in text.splitlines() if line[:1].upper() == "N"]
    plates, untied = set(), []
    for name, drain, gate, source, _, model in devices:
        if not (drain.startswith("tune") and model == "pmos_slvt"):
            continue
        plates.add(source)
        tied = any(other[1] == source and other[2] == gate and other[3] == "VSS" and other[5].startswith("nmos")
                   for other in devices)
        if not tied:
            untied.append(source)
    if not plates:
        raise ValueError("no switched plate found")
    return plates, untied


def test_every_qbuf_plate_is_tied():
    plates, untied = untied_plates((kit.ROOT / "lane" / "qbuf.sp").read_text())
    assert len(plates) == 2 * (11 + 16 + 12)
    assert untied == []


def test_plate_check_finds_a_missing_or_misdriven_tie():
    text = (kit.ROOT / "tests" / "cases" / "qbuf" / "plate_ties.sp").read_text()
    plates, untied = untied_plates(text)
    assert plates == {"plate1", "plate2", "plate3"}
    assert sorted(untied) == ["plate2", "plate3"]
    with pytest.raises(ValueError):
        untied_plates(text.replace("tune", "out"))
