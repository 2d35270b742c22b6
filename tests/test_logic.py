"""The stand-in lane of the logic's bench, and a short run of its training harness."""

import copy
import json
import math
import re
import sys
from pathlib import Path

import numpy
import pytest

from benches.logic import checks, harness
from benches.logic.driver import cells
from benches.logic import lane as stand_in
from benches.logic.lane import (BOOST_SETTLE_NS, COMPARATORS, FAST_AVERAGER_NS, PRBS7, QUIET_AVERAGER_NS,
                                TOGGLE_OFFSET_PS, Lane, Outputs, Partner)
from model import figures as block_figures
from model import link

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = CASES / "logic_figures_tt.json"


@pytest.fixture
def figures():
    return block_figures.load(FIGURES)


def with_duty(figures):
    """A copy of figures with the stand-in's duty pairs and banks, for figures that do not carry them yet."""
    raw = json.loads(FIGURES.read_text())
    return {**figures, **{key: raw[key] for key in block_figures.DUTY_KEYS}}


def votes(lane, outputs, words=8):
    """Bits of slice 0 comparator j over a few words, as ones per comparator."""
    count = numpy.zeros(COMPARATORS, int)
    for n in range(words):
        value, _ = lane.word(outputs, 2.0 * n)
        for m in range(4):
            count += [(value >> (28 * m + j)) & 1 for j in range(COMPARATORS)]
    return count


def with_offset(figures, offset_mv):
    changed = copy.deepcopy(figures)
    changed["comparator_offset_mv"][0][3] = offset_mv
    return changed


def test_comparator_under_cal_follows_its_offset(figures):
    # A comparator that switches late answers zero at its own reference
    calibrating = Outputs(hold=True, cal=1 << 3)
    assert votes(Lane(with_offset(figures, 10.0)), calibrating)[3] == 0
    assert votes(Lane(with_offset(figures, -10.0)), calibrating)[3] == 32


def test_positive_trim_raises_the_threshold(figures):
    trims = [[0] * COMPARATORS for _ in range(4)]
    trims[0][3] = 7
    outputs = Outputs(hold=True, cal=1 << 3, trims=tuple(map(tuple, trims)))
    assert votes(Lane(with_offset(figures, -10.0)), outputs)[3] == 0
    trims[0][3] = -7
    outputs = Outputs(hold=True, cal=1 << 3, trims=tuple(map(tuple, trims)))
    assert votes(Lane(with_offset(figures, 10.0)), outputs)[3] == 32


def test_hold_parks_the_sample(figures):
    lane = Lane(figures)
    for n in range(20):
        lane.word(Outputs(), 2.0 * n)
    parked = lane.held.copy()
    for n in range(20, 40):
        lane.word(Outputs(hold=True), 2.0 * n)
        assert numpy.array_equal(lane.held, parked)
    lane.word(Outputs(), 80.0)
    assert not numpy.array_equal(lane.held, parked)


def test_detector_says_q_late_and_f_corrects_it(figures):
    quiet = copy.deepcopy(figures)
    quiet["detector_comparator_offset_mv"] = 0.0
    late, early = Lane(quiet, skew_ps=5.0), Lane(quiet, skew_ps=-5.0)
    assert all(late.word(Outputs(), 2.0 * n)[1] & 1 for n in range(10))
    assert not any(early.word(Outputs(), 2.0 * n)[1] & 1 for n in range(10))

    # A higher F delays I and advances Q, so it shortens the I-to-Q spacing
    assert late.spacing_error_ps(Outputs(fine=40)) < late.spacing_error_ps(Outputs(fine=32))
    assert late.spacing_error_ps(Outputs(coarse_i=5, coarse_q=3)) < late.spacing_error_ps(Outputs())

    # DETCAL cuts the averagers off, so the comparator sees its own offset only
    quiet["detector_comparator_offset_mv"] = 10.0
    shorted = Lane(quiet, skew_ps=5.0)
    assert not any(shorted.word(Outputs(detcal=True), 2.0 * n)[1] & 1 for n in range(10))


def test_ctle_offset_follows_the_boost_with_its_settling(figures):
    lane = Lane(figures)
    high = block_figures.ctle_offset(figures, "high", 0)
    low = block_figures.ctle_offset(figures, "low", 0)
    assert lane.ctle_offset_mv(Outputs(boost="high")) == pytest.approx(high)
    lane.time_ns = 10.0
    lane.ctle_offset_mv(Outputs(boost="low"))
    lane.time_ns = 10.0 + BOOST_SETTLE_NS
    settling = lane.ctle_offset_mv(Outputs(boost="low"))
    assert settling == pytest.approx(low + (high - low) * numpy.exp(-1.0))
    lane.time_ns = 10.0 + 20 * BOOST_SETTLE_NS
    assert lane.ctle_offset_mv(Outputs(boost="low")) == pytest.approx(low, abs=1e-6)


def held_stream(lane, words):
    """Noise-free held samples of every word, in time order."""
    samples = []
    for n in range(words):
        lane.word(Outputs(prbs_req=True), 2.0 * n)
        samples.append(lane.samples.reshape(-1).copy())
    return numpy.concatenate(samples)


def test_lane_holds_what_the_link_model_holds():
    # Unequal shares of opposite sign, and pre-cursors 3 and 5 UI ahead of the main one
    figures = with_duty(block_figures.load(harness.MEASURED / "tt.json"))
    figures["track_hold_carry"], figures["track_hold_kick"] = 0.2, -0.12
    # The stand-in holds the pulse's transient window only, so the model here must not continue it
    figures.pop("front_end_ac", None)
    pulse = figures["pulse"]["long"]
    for uis, bump_mv in ((3, 20.0), (5, -9.0)):
        at = round((figures["sample_phase_ps"]["long"] - uis * 125.0) / pulse["step_ps"])
        pulse["mv"][at] += bump_mv
    lane = Lane(figures, skew_ps=3.0, partner=Partner(delay_ns=0.0))
    held = held_stream(lane, 200)[1600:]

    # Sample g of the lane carries PRBS7 bit g - lead on slice g mod 4, and the model's bit i sits on slice i mod 4
    count = 4 * 127
    bits = PRBS7[(numpy.arange(count) - lane.lead) % 127]
    model = link.Link(figures, "long", link.Settings(taps=None, bench_skew_ps=3.0))
    expected = model.held(bits)[numpy.arange(1600, 1600 + len(held)) % count]
    assert numpy.max(numpy.abs(model.held(bits) - model.front(bits))) > 5.0
    assert numpy.allclose(held, expected, rtol=0.0, atol=1e-9)


def test_lane_without_the_kick_fails(figures):
    del figures["track_hold_kick"]
    with pytest.raises(KeyError):
        Lane(figures)


def ramp_figures(slope_mv_per_ps):
    """A one-UI pulse of 10 mV at the sampling instant with the given slope there, and no offset anywhere."""
    figures = block_figures.load(FIGURES)
    times = numpy.arange(400.0)
    shape = numpy.where(times < 125.0, 10.0 + slope_mv_per_ps * (times - 62.5), 0.0)
    for mode in ("long", "short"):
        figures["pulse"][mode] = {"step_ps": 1.0, "mv": shape.tolist()}
        figures["sample_phase_ps"][mode] = 62.5
    for boost in ("high", "low"):
        figures["ctle_transfer"][boost] = {"input_mv": [-500.0, 0.0, 500.0], "output_mv": [-500.0, 0.0, 500.0]}
        figures["ctle_offset_mv"][boost] = 0.0
    figures["comparator_offset_mv"] = [[0.0] * COMPARATORS for _ in range(4)]
    figures["clock_path_skew_ps"] = [0.0] * 4
    figures["qbuf_fine_ps"] = [0.0] * 64
    figures["track_hold_carry"] = figures["track_hold_kick"] = 0.0
    return figures


def wrong_share(lane, words=300):
    """Share of the 0 mV comparators' decisions against the sign of the noise-free held sample."""
    wrong = 0
    for n in range(words):
        value, _ = lane.word(Outputs(), 2.0 * n)
        for m in range(4):
            for k in range(4):
                wrong += ((value >> (28 * m + 7 * k + 3)) & 1) != (lane.samples[m, k] > 0)
    return wrong / (16 * words)


def test_jitter_goes_through_the_slope():
    # 10 mV at the instant against 1 ps rms of jitter: P(j < -0.5 ps) is 31 %, P(j < -1 ps) is 16 %
    assert 0.27 < wrong_share(Lane(ramp_figures(20.0))) < 0.36
    assert 0.12 < wrong_share(Lane(ramp_figures(10.0))) < 0.21
    assert wrong_share(Lane(ramp_figures(0.0))) < 0.01


def test_measured_figures_name_their_run():
    for corner in harness.CORNERS:
        figures = block_figures.load(harness.MEASURED / f"{corner}.json")
        assert figures["corner"] == corner
        assert figures["source"].endswith(f"benches.model_figures --corner {corner}")
        assert "ad24a62" in figures["run"] and "68064e3" in figures["run"]
        raw = json.loads((harness.MEASURED / f"{corner}.json").read_text())
        raw["run"] = 5
        with pytest.raises(block_figures.FiguresError):
            block_figures.validate(raw)


def test_bench_exits_without_figures(tmp_path, monkeypatch, capsys):
    from benches import run_logic
    (tmp_path / "figures").mkdir()
    (tmp_path / "figures" / "tt.json").write_text(json.dumps(with_duty(json.loads((harness.MEASURED / "tt.json").read_text()))))
    monkeypatch.setattr(sys, "argv", ["run_logic.py", "--folder", str(tmp_path / "bench"),
                                      "--figures", str(tmp_path / "figures")])
    assert run_logic.main() == 2
    printed = capsys.readouterr().out
    assert "cannot run" in printed and "ss_hot.json" in printed and "failures = " not in printed


def test_bench_exits_on_figures_without_the_duty_pairs(tmp_path, monkeypatch, capsys):
    from benches import run_logic
    monkeypatch.setattr(sys, "argv", ["run_logic.py", "--folder", str(tmp_path / "bench"),
                                      "--figures", str(harness.MEASURED)])
    assert run_logic.main() == 2
    printed = capsys.readouterr().out
    assert "cannot run" in printed and "duty_gain_mv_per_ps" in printed and "failures = " not in printed


def test_partner_answers_after_its_delay():
    partner = Partner(delay_ns=100.0)
    assert numpy.all(numpy.abs(partner.symbols(0.0, True, False)) == 1)
    assert numpy.all(numpy.abs(partner.symbols(98.0, True, False)) == 1)
    assert numpy.all(partner.symbols(100.0, True, False) == 0)

    stubborn = Partner(follows="none", delay_ns=0.0)
    assert numpy.all(numpy.abs(stubborn.symbols(500.0, True, False)) == 1)

    # PRBS7 continues across words
    prbs = Partner(delay_ns=0.0)
    bits = numpy.concatenate([prbs.symbols(0.0, False, True) for _ in range(16)]) > 0
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_partner_patterns():
    partner = Partner(delay_ns=0.0)
    partner.symbols(0.0, False, True)
    partner.inject("flip")
    clean = Partner(delay_ns=0.0)
    clean.symbols(0.0, False, True)
    assert numpy.sum(partner.symbols(2.0, False, True) != clean.symbols(2.0, False, True)) == 1
    assert numpy.sum(partner.symbols(4.0, False, True) != clean.symbols(4.0, False, True)) == 0
    with pytest.raises(ValueError):
        partner.inject("nothing")
    with pytest.raises(ValueError):
        Partner(follows="sometimes")


def test_stand_in_figures_are_current():
    sys.path.insert(0, str(CASES))
    import make_logic_figures
    for corner in make_logic_figures.CORNERS:
        written = block_figures.load(CASES / f"logic_figures_{corner}.json")
        assert written == block_figures.validate(make_logic_figures.figures(corner))


def test_coarse_words_must_be_thermometer():
    assert cells(0x0F) == 4 and cells(0) == 0 and cells(0xFF) == 8
    with pytest.raises(ValueError):
        cells(0x0B)


def test_garbled_figures_fail(tmp_path, figures):
    raw = json.loads(FIGURES.read_text())
    del raw["detector_null_ps"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(raw))
    with pytest.raises(block_figures.FiguresError):
        block_figures.load(broken)
    with pytest.raises(harness.HarnessError):
        harness.train(broken, "long", 0.0, tmp_path / "run")
    with pytest.raises(ValueError):
        harness.train(FIGURES, "medium", 0.0, tmp_path / "run")


def test_harness_fails_when_the_logic_does_not_build(tmp_path, monkeypatch):
    monkeypatch.setattr(harness, "SOURCES", harness.SOURCES + [tmp_path / "missing.sv"])
    with pytest.raises(harness.HarnessError):
        harness.build(tmp_path / "run")


def test_harness_trains_from_reset(tmp_path):
    result = harness.train(FIGURES, "long", 8.0, tmp_path / "run")
    assert result["passed"], result["described"]
    assert 0 < result["training_us"] < 200
    assert len(result["trims"]) == 4 and all(len(row) == COMPARATORS for row in result["trims"])
    assert result["boost"] == "high" and result["check_errors"] == 0 and result["unknown"] == 0
    # +8 ps of skew needs F above mid-range, or a coarse cell toward I
    assert result["fine"] > 32 or result["coarse_i"] > result["coarse_q"]


def test_bench_exits_when_it_cannot_run(tmp_path, monkeypatch, capsys):
    from benches import run_logic
    monkeypatch.setattr(harness, "SOURCES", harness.SOURCES + [tmp_path / "missing.sv"])
    monkeypatch.setattr(sys, "argv", ["run_logic.py", "--folder", str(tmp_path / "bench")])
    assert run_logic.main() != 0
    printed = capsys.readouterr().out
    assert "cannot run" in printed and "cpu_s = " in printed and "failures = " not in printed


def test_reset_test_fails_without_a_module(tmp_path, monkeypatch):
    from benches import run_logic
    monkeypatch.setattr(harness, "MODULES", harness.MODULES + ["nomodule"])
    with pytest.raises(harness.HarnessError):
        run_logic.reset_test(tmp_path)


# Checks of the bench on recorded ports
def comparator_trim(hold=True, order=range(COMPARATORS), words=192, step=1):
    """Words of a comparator trim with CAL on each comparator of the order in every slice in turn."""
    recorded = [checks.Word(step=1, hold=False, cal=0)] * 2
    for index in order:
        cal = sum(1 << (COMPARATORS * k + index) for k in range(4))
        recorded += [checks.Word(step=step, hold=hold, cal=cal)] * words
    recorded += [checks.Word(step=1, hold=False, cal=0)]
    return recorded + [checks.Word(step=2, hold=False, cal=0)] * 50


def test_hold_and_cal_passes_a_whole_trim():
    passed, detail = checks.hold_and_cal(comparator_trim())
    assert passed, detail

    # A retrain halfway through starts again from comparator 0
    restarted = comparator_trim(order=[0, 1, 2, 3])[:-51] + comparator_trim()[2:]
    passed, detail = checks.hold_and_cal(restarted)
    assert passed, detail


def test_hold_and_cal_fails_without_hold():
    passed, detail = checks.hold_and_cal(comparator_trim(hold=False))
    assert not passed and "CAL without HOLD" in detail


@pytest.mark.parametrize("change", ["hold in step 2", "two under CAL", "slices apart", "comparator skipped",
                                    "cut short", "restart not finished", "no trim", "nothing"])
def test_hold_and_cal_fails_on_wrong_ports(change):
    words = comparator_trim()
    if change == "hold in step 2":
        words[-1] = checks.Word(step=2, hold=True, cal=1)
    elif change == "two under CAL":
        words[100] = checks.Word(step=1, hold=True, cal=words[100].cal | 1 << (COMPARATORS * 2 + 5))
    elif change == "slices apart":
        words[100] = checks.Word(step=1, hold=True, cal=1 | 1 << (COMPARATORS + 1) | 1 << 14 | 1 << 21)
    elif change == "comparator skipped":
        words = comparator_trim(order=[0, 1, 2, 3, 5, 6])
    elif change == "cut short":
        words = comparator_trim(words=100)
    elif change == "restart not finished":
        words = comparator_trim()[:-51] + comparator_trim(order=[0, 1, 2])[2:]
    elif change == "no trim":
        words = [checks.Word(step=3, hold=False, cal=0)] * 100
    else:
        words = []
    passed, detail = checks.hold_and_cal(words)
    assert not passed, detail


def test_reset_values_match_the_register_table(tmp_path):
    from benches import run_logic
    unknown, readings = run_logic.reset_test(tmp_path)
    assert unknown == 0
    assert run_logic.reset_misses(readings) == []
    assert readings[0x04] == 0x000F0F20 and readings[0x03] == 0x00010000 and readings[0x01] == 0x01
    assert len(readings) == 11 + 28 + len(checks.UNUSED)
    assert readings[0x09] == 0x00002020 and readings[0x0A] == 0

    # A table entry changed in a copy, a register that reads otherwise, and one not read
    table = tmp_path / "logic.md"
    table.write_text(checks.REGISTER_TABLE.read_text().replace("| 0x000F0F20 |", "| 0x00000000 |"))
    assert run_logic.reset_misses(readings, table) == ["0x04 reads 0x000f0f20, table 0x00000000"]
    wrong = {**readings, 0x25: 3}
    assert run_logic.reset_misses(wrong) == ["0x25 reads 0x00000003, table 0x00000000"]
    del wrong[0x07]
    assert "0x07 not read" in run_logic.reset_misses(wrong)


@pytest.mark.parametrize("garble", [("| Reset |", "| Value |"), ("| 0x00010000 |", "| 65536 |"),
                                    ("| 0x04 |", "| four |"), ("## Registers", "## Register map")])
def test_register_table_garbled(tmp_path, garble):
    from benches import run_logic
    table = tmp_path / "logic.md"
    table.write_text(checks.REGISTER_TABLE.read_text().replace(*garble))
    with pytest.raises(harness.HarnessError):
        run_logic.reset_misses({}, table)


def test_reset_reads_garbled():
    assert checks.parse_reset_reads("reset_read 03 00010000\nreset_read 20 00000000\n") == {3: 0x10000, 0x20: 0}
    with pytest.raises(checks.CheckError):
        checks.parse_reset_reads("reset_read 03 0001x000\n")


def packed(bits):
    return sum(bit << n for n, bit in enumerate(bits))


def line_words(latency_bits, count=120, flip=None, decisions=None):
    """The partner's PRBS7 words and decisions that repeat them latency_bits later."""
    bits = [int(bit) for bit in PRBS7[numpy.arange(16 * count) % 127]]
    decided = [None] * latency_bits + bits
    if flip is not None:
        decided[flip] ^= 1
    if decisions is not None:
        decided = [None] * latency_bits + [decisions(n) for n in range(len(bits))]
    words = []
    for number in range(count):
        sent = tuple(bits[16 * number:16 * number + 16]) if number >= 10 else None
        chunk = decided[16 * number:16 * number + 16]
        words.append(checks.Word(step=6, hold=False, cal=0, sent=None if sent is None else packed(sent),
                                 decided=None if None in chunk else packed(chunk)))
    return words


@pytest.mark.parametrize("latency", [37, 90])
def test_decisions_against_the_partner(latency):
    found, compared, errors = checks.partner_match(line_words(latency))
    assert (found, errors) == (latency, 0) and compared > 1024
    passed, detail = checks.decisions_agree(line_words(latency))
    assert passed, detail


@pytest.mark.parametrize("wrong", ["one flipped bit", "all zeros", "all ones", "alternating", "too few", "nothing sent"])
def test_decisions_against_the_partner_fail(wrong):
    if wrong == "one flipped bit":
        words = line_words(37, flip=16 * 40 + 3)
    elif wrong == "all zeros":
        words = line_words(37, decisions=lambda n: 0)
    elif wrong == "all ones":
        words = line_words(37, decisions=lambda n: 1)
    elif wrong == "alternating":
        words = line_words(37, decisions=lambda n: n % 2)
    elif wrong == "too few":
        words = line_words(37, count=70)
    else:
        words = [checks.Word(step=6, hold=False, cal=0, decided=0)] * 100
    passed, detail = checks.decisions_agree(words)
    assert not passed, detail
    if wrong == "one flipped bit":
        assert detail.endswith(" 1 errors")


def test_lane_ports_fields_follow_the_harness():
    # The harness packs its outputs most significant first, the driver splits them from bit 0
    from benches.logic.driver import LANE_PORTS
    source = (harness.HERE / "logic_harness.sv").read_text()
    packed = re.search(r"assign lane_ports = \{([^}]*)\};", source).group(1)
    names = [name.strip() for name in packed.split(",")]
    assert names[::-1] == [name for name, _ in LANE_PORTS]
    width = int(re.search(r"logic \[(\d+):0\] lane_ports;", source).group(1)) + 1
    assert width == sum(bits for _, bits in LANE_PORTS)
    declared = dict(re.findall(r"logic\s+\[(\d+):0\]\s+(\w+)", source))
    assert all(int(declared[name]) + 1 == bits for name, bits in LANE_PORTS if name in declared)


def test_fast_averager_follows_a_step_sooner(figures):
    flat = copy.deepcopy(figures)
    flat["detector_comparator_offset_mv"] = 0.0
    quiet, fast = Lane(flat, skew_ps=5.0), Lane(flat, skew_ps=5.0)
    quiet.word(Outputs(), 0.0)
    fast.word(Outputs(det_fast=True), 0.0)
    target = flat["detector_gain_mv_per_ps"] * (quiet.spacing_error_ps(Outputs()) - flat["detector_null_ps"])
    target += flat["detector_gain_mv_per_ps"] * TOGGLE_OFFSET_PS["fine"]
    assert quiet.averagers_mv["fine"][0] == pytest.approx(target * (1 - math.exp(-2.0 / QUIET_AVERAGER_NS)))
    assert fast.averagers_mv["fine"][0] == pytest.approx(target * (1 - math.exp(-2.0 / FAST_AVERAGER_NS)))
    assert abs(fast.averagers_mv["fine"][0]) > abs(quiet.averagers_mv["fine"][0])


# Early end of a case and the bench's groups

class StandIn:
    """Just the handles that Bench logs through and stops with."""

    class _log:
        @staticmethod
        def info(*arguments):
            pass


def trim_end_bench(figures, ends_early=True):
    from benches.logic.driver import Bench
    bench = Bench(StandIn(), "trim end", ends_early=ends_early)
    bench.figures, bench.lane = figures, Lane(figures)
    return bench


def best_trims(figures):
    steps, offsets = numpy.array(figures["comparator_trim_step_mv"]), numpy.array(figures["comparator_offset_mv"])
    return tuple(tuple(int(code) for code in row) for row in numpy.round(-offsets / steps))


def test_trim_end_passes_trimmed_comparators(figures):
    bench = trim_end_bench(figures)
    bench.check_trim_end(Outputs(trims=best_trims(figures)))
    assert [entry["passed"] for entry in bench.checks] == [True]
    assert not bench.decided


@pytest.mark.parametrize("wrong", ["untrimmed", "sign", "one comparator two steps off"])
def test_trim_end_fails_and_decides_the_case(figures, wrong):
    trims = [list(row) for row in best_trims(figures)]
    if wrong == "untrimmed":
        figures["comparator_offset_mv"][2][5] = 9.0
        trims = [[0] * COMPARATORS for _ in trims]
    elif wrong == "sign":
        figures["comparator_offset_mv"][1][1] = 8.0
        trims = [[-code for code in row] for row in best_trims(figures)]
    else:
        trims[3][6] += 2
    bench = trim_end_bench(figures)
    bench.check_trim_end(Outputs(trims=tuple(map(tuple, trims))))
    assert [entry["passed"] for entry in bench.checks] == [False]
    assert bench.decided


def test_a_miss_decides_only_an_early_ending_case(figures):
    bench = trim_end_bench(figures, ends_early=False)
    bench.check("anything", False)
    assert not bench.decided


def test_decided_case_stops_and_fails(figures):
    import asyncio
    from benches.logic.driver import Decided, ends_when_decided
    bench = trim_end_bench(figures)
    stopped = []

    async def stop():
        stopped.append(True)
    bench.stop = stop

    @ends_when_decided
    async def case(dut, corner):
        bench.check(f"a check at {corner}", False)
        raise Decided(bench)

    with pytest.raises(AssertionError, match="a check at tt"):
        asyncio.run(case(None, corner="tt"))
    assert stopped == [True]


@pytest.mark.parametrize("name, group", [("mode_change", 0), ("partner_time_out/follows=idle", 0),
                                         ("duty_out_of_range", 0), ("toggle_out_of_step", 0), ("chop_offsets", 0),
                                         ("request_during_training/request=mode/step=3", 1),
                                         ("acquisition/corner=tt/skew_ps=-8.0", 2), ("short_mode_from_reset", 2),
                                         ("duty_acquisition/skew_ps=8.0/duty=1", 3),
                                         ("acquisition/corner=ff_cold/skew_ps=8.0", 4),
                                         ("parked_hold_with_untrimmed_neighbour", 4), ("mode_change_twice", 4)])
def test_every_case_runs_in_exactly_one_group(name, group):
    from benches import run_logic
    filters = run_logic.group_filters()
    assert len(filters) == len(run_logic.GROUPS) + 1
    found = [number for number, pattern in enumerate(filters) if re.search(pattern, f"benches.logic.cases.{name}")]
    assert found == [group]


def test_bench_ends_a_case_where_its_trim_misses(tmp_path, monkeypatch, capsys):
    # A 200 mV comparator lies beyond the trim range, so the case must end as the comparator trim ends
    from benches import run_logic
    (tmp_path / "figures").mkdir()
    for corner in harness.CORNERS:
        raw = with_duty(json.loads((harness.MEASURED / f"{corner}.json").read_text()))
        raw["comparator_offset_mv"][1][2] = 200.0
        (tmp_path / "figures" / f"{corner}.json").write_text(json.dumps(raw))
    monkeypatch.setattr(sys, "argv", ["run_logic.py", "--folder", str(tmp_path / "bench"), "--figures",
                                      str(tmp_path / "figures"), "--cases", "short_mode_from_reset"])
    assert run_logic.main() == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^MISS  short mode from reset: every comparator within 1\.5 trim steps as the comparator "
                     r"trim ends  worst \d+\.\d+ steps$", printed), printed
    assert "failures = 1\n" in printed and "training passes" not in printed
    results = (tmp_path / "bench" / "group1" / "cases.xml").read_text()
    ended_ns = float(re.search(r'name="sim_time_stop" value="([0-9.]+)"', results)[1])
    assert 1000 < ended_ns < 4000


def status_words(steps):
    return [checks.Word(step=step, hold=False, cal=0) for step in steps]


def test_steps_in_order_finds_the_rerun_steps():
    words = status_words([7, 7, 3, 3, 4, 4, 5, 6, 6, 6, 7])
    passed, detail = checks.steps_in_order(words, (3, 6, 7))
    assert passed and detail == "steps shown [7, 3, 4, 5, 6, 7]"


@pytest.mark.parametrize("steps", [[7, 7, 7], [7, 4, 5, 6, 7], [7, 3, 4, 5, 7], [6, 3, 4, 5, 7], [7, 3, 4, 5, 6], []])
def test_steps_in_order_fails_without_a_step_or_out_of_order(steps):
    passed, detail = checks.steps_in_order(status_words(steps), (3, 6, 7))
    assert not passed, detail


def test_steps_in_order_needs_steps_to_look_for():
    with pytest.raises(checks.CheckError):
        checks.steps_in_order(status_words([3, 6, 7]), ())


# Duty pairs, chop and toggles of the stand-in

def quiet_duty(figures, offset_mv=0.0):
    """Figures whose three detector comparators sit at offset_mv untrimmed."""
    changed = copy.deepcopy(figures)
    changed["detector_comparator_offset_mv"] = offset_mv
    changed["duty_comparator_offset_mv"] = {"i": offset_mv, "q": offset_mv}
    return changed


def settled_bits(lane, outputs, words=12):
    """The detector bits of the last word after the averagers have settled."""
    for n in range(words):
        _, bits = lane.word(outputs, 2.0 * n)
    return bits


def test_figures_without_duty_pairs_fail(figures):
    for key in block_figures.DUTY_KEYS:
        partial = dict(figures)
        del partial[key]
        with pytest.raises(block_figures.FiguresError, match=key):
            Lane(partial)


@pytest.mark.parametrize("change", ["short bank", "bank not zero at 32", "bank the wrong way", "gain negative",
                                    "no q", "not a number"])
def test_garbled_duty_figures_fail(change):
    raw = json.loads(FIGURES.read_text())
    if change == "short bank":
        raw["qbuf_duty_ps"]["i"] = raw["qbuf_duty_ps"]["i"][:63]
    elif change == "bank not zero at 32":
        raw["qbuf_duty_ps"]["q"][32] = 0.1
    elif change == "bank the wrong way":
        raw["qbuf_duty_ps"]["i"] = [-value for value in raw["qbuf_duty_ps"]["i"]]
    elif change == "gain negative":
        raw["duty_gain_mv_per_ps"]["q"] = -2.6
    elif change == "no q":
        del raw["duty_null_ps"]["q"]
    else:
        raw["duty_comparator_offset_mv"]["i"] = "2"
    with pytest.raises(block_figures.FiguresError):
        block_figures.validate(raw)


def test_duty_code_moves_its_own_spacing_through_the_bank(figures):
    lane = Lane(figures, duty_error_ps={"i": 2.0, "q": -1.0})
    assert lane.duty_spacing_ps(Outputs()) == pytest.approx({"i": 2.0, "q": -1.0})
    # 0.2 ps a code, shorter above 32
    assert lane.duty_spacing_ps(Outputs(duty_i=42, duty_q=27)) == pytest.approx({"i": 0.0, "q": 0.0})
    errors = lane.pair_errors_ps(Outputs(duty_i=40))
    assert errors["i"] == pytest.approx(0.4) and errors["q"] == pytest.approx(-1.0)

    # A duty error moves the two edges of a buffer apart, and the fine pair does not see it
    plain = Lane(figures, skew_ps=3.0)
    skewed = Lane(figures, skew_ps=3.0, duty_error_ps={"i": 2.0, "q": -1.0})
    assert skewed.pair_errors_ps(Outputs())["fine"] == pytest.approx(plain.pair_errors_ps(Outputs())["fine"])
    moved = skewed.instants_ps(Outputs()) - plain.instants_ps(Outputs())
    assert moved == pytest.approx([-1.0, 0.5, 1.0, -0.5])


def test_duty_pairs_ask_for_a_higher_code_when_the_spacing_is_long(figures, monkeypatch):
    monkeypatch.setattr(stand_in, "NOISE_MV", 1e-9)
    flat = quiet_duty(figures)
    long_i = Lane(flat, duty_error_ps={"i": 2.0, "q": -2.0}, toggle_offset_ps={"fine": 0.0, "i": 0.0, "q": 0.0})
    assert settled_bits(long_i, Outputs()) & 6 == 2
    # The bank takes the error out at code 42 and goes past it at 43
    assert settled_bits(long_i, Outputs(duty_i=43, duty_q=21)) & 6 == 4


def test_chop_inverts_the_decision_and_the_toggle_offset(figures, monkeypatch):
    monkeypatch.setattr(stand_in, "NOISE_MV", 1e-9)
    flat = quiet_duty(figures)
    offsets = {"fine": 0.0, "i": 1.0, "q": -1.0}
    # Spacings of 0.6 ps, inside the toggle offset: both chop states see the offset's sign
    lane = Lane(flat, duty_error_ps={"i": 0.6, "q": 0.6}, toggle_offset_ps=offsets)
    assert settled_bits(lane, Outputs()) & 6 == 2
    assert settled_bits(lane, Outputs(chop=True)) & 6 == 2
    # Beyond it, the raw decision follows the signal in chop state 0 and is inverted in chop state 1
    lane = Lane(flat, duty_error_ps={"i": 1.4, "q": 1.4}, toggle_offset_ps=offsets)
    assert settled_bits(lane, Outputs()) & 6 == 6
    assert settled_bits(lane, Outputs(chop=True)) & 6 == 0


def test_averagers_hold_while_the_toggles_are_cleared(figures, monkeypatch):
    monkeypatch.setattr(stand_in, "NOISE_MV", 1e-9)
    lane = Lane(quiet_duty(figures), duty_error_ps={"i": 2.0, "q": -2.0})
    before = settled_bits(lane, Outputs(), words=40)
    held = copy.deepcopy(lane.averagers_mv)
    # Codes that would turn both duty pairs round do not reach the averagers under DETCLR
    assert settled_bits(lane, Outputs(detclr=True, duty_i=52, duty_q=12), words=40) == before
    assert lane.averagers_mv == held
    assert settled_bits(lane, Outputs(duty_i=52, duty_q=12), words=40) & 6 == 4


def test_chop_swaps_the_outputs_and_leaves_the_averagers(figures, monkeypatch):
    monkeypatch.setattr(stand_in, "NOISE_MV", 1e-9)
    lane = Lane(quiet_duty(figures), duty_error_ps={"i": 2.0, "q": -2.0},
                toggle_offset_ps={"fine": 0.0, "i": 0.0, "q": 0.0})
    assert settled_bits(lane, Outputs(), words=40) & 6 == 2
    settled = copy.deepcopy(lane.averagers_mv)
    assert settled_bits(lane, Outputs(chop=True), words=1) & 6 == 4
    for pair in settled:
        assert lane.averagers_mv[pair] == pytest.approx(settled[pair], rel=1e-4)


def test_detector_trims_move_each_comparator(figures):
    lane = Lane(figures)
    step = figures["detector_comparator_trim_step_mv"]
    offsets = lane.detector_offsets_mv(Outputs(det_trim=1, det_trim_i=-2, det_trim_q=3))
    assert offsets["fine"] == pytest.approx(figures["detector_comparator_offset_mv"] + step)
    assert offsets["i"] == pytest.approx(figures["duty_comparator_offset_mv"]["i"] - 2 * step)
    assert offsets["q"] == pytest.approx(figures["duty_comparator_offset_mv"]["q"] + 3 * step)
