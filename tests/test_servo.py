"""Offset servo and offset bench helpers: the SAR in Icarus, log parsing, offsets, and the trim run on trim_fsm."""

import dataclasses
import re
import subprocess

import pytest

from simulation import kit
from benches import offset, servo
from benches.blocks.strongarm import code_value

CASES = kit.ROOT / "tests" / "cases"


def channel(threshold_mv=40.0):
    return servo.Channel("xlane.xs1.xc4", threshold_mv, ("REFP1", "REFM1"))


# SAR logic in Icarus

def run_sar(tmp_path, *plusargs):
    codes = tmp_path / "codes.hex"
    codes.write_text("".join(f"{servo.code_word(code):02x}\n" for code in ["+0"] * 3 + [servo.TOWARD] * 3))
    vvp = tmp_path / "sar.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DSERVO_CODES=\"{codes}\"", "-o", str(vvp), str(servo.SOURCE),
                    str(CASES / "servo_sar_tb.v")], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], check=True, capture_output=True, text=True).stdout


def test_sar_finds_known_thresholds_and_trims_toward_the_offset(tmp_path):
    rows = servo.parse_servo_log(run_sar(tmp_path), 3, 2)
    assert rows[0] == [(32, 100), (32, 400), (32, 258)]
    # below the middle a positive code, above it a negative one, 31 steps of 3 codes each
    assert rows[1] == [(63, 193), (31, 307), (31, 165)]


def test_sar_with_inverted_comparators_ends_at_the_rails(tmp_path):
    rows = servo.parse_servo_log(run_sar(tmp_path, "+invert"), 3, 2)
    assert [code for _, code in rows[0]] == [2 ** servo.BITS - 1, 0, 0]
    for _, code in rows[0]:
        with pytest.raises(servo.ServoError, match="end of the DAC range"):
            servo.threshold_mv(channel(), code)


# log parsing and arithmetic

GOOD_LOG = """servo phase 0 channel 0 trim 32 code 300
servo phase 0 channel 1 trim 32 code 200
servo phase 1 channel 0 trim 31 code 217
servo phase 1 channel 1 trim 63 code 283
servo done
"""


def test_parse_servo_log_known_answer():
    assert servo.parse_servo_log(GOOD_LOG, 2, 2) == [[(32, 300), (32, 200)], [(31, 217), (63, 283)]]


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("servo done\n", ""),
    GOOD_LOG.replace("servo phase 1 channel 1 trim 63 code 283\n", ""),
    GOOD_LOG + "servo phase 1 channel 1 trim 63 code 283\n",
    GOOD_LOG.replace("code 283", "code 2x3"),
    GOOD_LOG.replace("code 283", "code 612"),
    GOOD_LOG.replace("trim 63", "trim 64"),
    "",
])
def test_parse_servo_log_rejects_garbled_logs(log):
    with pytest.raises(servo.ServoError):
        servo.parse_servo_log(log, 2, 2)


def test_threshold_from_code():
    middle = 2 ** (servo.BITS - 1)
    assert servo.threshold_mv(channel(40.0), middle) == pytest.approx(40.0 + servo.LSB_MV / 2)
    assert servo.threshold_mv(channel(-120.0), middle - 37) == pytest.approx(-120.0 - 36.5 * servo.LSB_MV)
    assert servo.LSB_MV == pytest.approx(1.0)


def test_code_words_and_signed_trim():
    assert servo.code_word("+0") == 32 and servo.code_word("-0") == 0
    assert servo.code_word(-5) == 5 and servo.code_word("+17") == 49
    assert servo.code_word(servo.TOWARD) == 0x5F
    assert [servo.signed_trim(word) for word in (32, 0, 63, 31, 37)] == [0, 0, 31, -31, 5]
    with pytest.raises(servo.ServoError):
        servo.signed_trim(64)
    with pytest.raises(ValueError):
        servo.code_word("31")


def test_summarize_both_signs():
    positive = servo.summarize(channel(40.0), (0, 61.5), (-31, -24.6))
    assert positive["offset_mv"] == pytest.approx(21.5)
    assert positive["trim_step_mv"] == pytest.approx(86.1 / 31)
    assert positive["range_mv"] == pytest.approx(86.1) and positive["code"] == -31
    negative = servo.summarize(channel(-80.0), (0, -93.0), (31, -5.0))
    assert negative["offset_mv"] == pytest.approx(-13.0)
    assert negative["trim_step_mv"] == pytest.approx(88.0 / 31)


def test_summarize_rejects_wrong_trim_direction_and_wrong_side():
    with pytest.raises(servo.ServoError, match="wrong way"):
        servo.summarize(channel(40.0), (0, 61.5), (-31, 70.0))
    with pytest.raises(servo.ServoError, match="away from the offset"):
        servo.summarize(channel(40.0), (0, 61.5), (31, 140.0))
    with pytest.raises(servo.ServoError, match="expected codes"):
        servo.summarize(channel(40.0), (3, 61.5), (-31, -24.6))


def test_offset_width_reads_the_ctle_pins():
    assert servo.offset_width(".subckt ctle INP INN OUTP OUTN BOOST OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 NBIAS VDD VSS\n") == 6
    with pytest.raises(servo.ServoError):
        servo.offset_width(".subckt nokit A B\n")


def test_deck_holds_every_channel_and_its_mismatch():
    context = kit.Context.create("tt", cells=servo.CELLS)
    text = servo.deck(context, servo.slice_channels(2), 2, "servo.vvp", "check", (0.4, 0.4))
    assert len(re.findall(r"(?m)^xc\d .* strongarm$", text)) == 7
    assert len(re.findall(r"(?m)^xth\d .* track_hold$", text)) == 7
    assert "@n.xc6.nsp[delvtrand]" in text and "@n.xclk." in text
    assert "sim_args=[\"servo.vvp\"]" in text
    for j in range(7):
        assert f"meas tran op_{servo.levels.TAPS[j].lower()} " in text
    with pytest.raises(servo.ServoError):
        servo.deck(context, servo.slice_channels(0) * 2, 1, "servo.vvp", "too_many", (0.4, 0.4))


def test_deck_holds_the_ctle_as_its_operating_point_and_the_search_window():
    context = kit.Context.create("tt", cells=servo.CELLS)
    search = servo.end_search([10.0] * 7, ["+31"] * 6 + ["-31"])
    text = servo.deck(context, servo.slice_channels(1), 1, "servo.vvp", "check", (0.391, 0.402), search=search)
    assert not re.search(r"(?m)^xctle ", text) and "@n.xctle" not in text
    assert "Vctp CTP 0 0.391000" in text and "Vctn CTN 0 0.402000" in text
    assert "v(dac0_6)*64" in text and "dac0_7" not in text
    assert "V=((v(CTP)+v(CTN))/2)+((100.0000+(" in text and "((-80.0000+(" in text
    assert f"tran 1p {servo.stop_ps(1, search):g}p 0 {servo.MAX_STEP_PS}p" in text


def test_front_end_deck_takes_the_ctle_mismatch(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=servo.CELLS)
    text = servo.front_end_deck(context)
    assert "@n.xctle." in text and "xladder" not in text and "print front_ctp" in text
    assert "@n.xctle." not in servo.front_end_deck(context, mismatched=False)


def test_stop_leaves_one_period_after_the_last_decision():
    # ten counted edges: the shim's start, then nine real ones from 850 ps
    assert servo.stop_ps(1, servo.ZERO) == pytest.approx(600 + 250 + 9 * 500 + 150)
    assert servo.stop_ps(2, servo.LAW) == pytest.approx(600 + 250 + 25 * 500 + 150)
    assert servo.stop_ps(1, servo.TRIMMED) > servo.stop_ps(1, servo.ZERO)


def test_search_windows_known_answer_and_ends():
    search = servo.end_search([10.0, -20.0], ["+31", "-31"])
    assert search.centers_mv == (100.0, -110.0) and search.bits == 7
    assert servo.threshold_mv(channel(40.0), 64, search, 0) == pytest.approx(100.5)
    assert servo.threshold_mv(channel(40.0), 60, search, 1) == pytest.approx(-113.5)
    for code in (0, 127):
        with pytest.raises(servo.ServoError, match="end of the DAC range"):
            servo.threshold_mv(channel(40.0), code, search, 0)
    assert servo.threshold_mv(channel(40.0), 128 + 27, servo.ZERO) == pytest.approx(67.5)
    with pytest.raises(servo.ServoError):
        servo.parse_servo_log(GOOD_LOG, 2, 2, bits=8)
    with pytest.raises(servo.ServoError, match="one DAC middle a channel"):
        servo.run_set(None, "unused", [channel()] * 2, [["+0", "+0"]], "check", (0.4, 0.4),
                      search=dataclasses.replace(search, centers_mv=(1.0,)))


# offset bench: trim codes from trim_fsm

def figures(offsets, step=2.8):
    taps = {f"tap{j}": float(threshold) for j, threshold in enumerate(servo.levels.THRESHOLDS_MV)}
    return {"offset_mv": [list(offsets[7 * k:7 * k + 7]) for k in range(4)],
            "trim_step_mv": [[step] * 7 for _ in range(4)], "operating_mv": taps, "detector_offset_mv": None}


def ctle_table(offset_mv, unit=3.0):
    return {"high": {"offset_mv": offset_mv, "bits": [unit * 2 ** bit for bit in range(5)],
                     "bits_negative": [-unit * 2 ** bit for bit in range(5)]}}


@pytest.mark.skipif(not offset.TRIM_FSM.is_file(), reason="rtl/trim_fsm.sv is not in the tree")
def test_trim_fsm_cancels_known_offsets(tmp_path):
    offsets = [(-1) ** n * (3.1 * n - 40.0) for n in range(28)]
    codes = offset.run_trim(tmp_path, figures(offsets), ctle_table(20.0))
    for n, value in enumerate(offsets):
        residual = value + 2.8 * codes[(n // 7, n % 7)]
        assert abs(residual) <= 2.8, f"comparator {n}: offset {value:+.1f} mV left {residual:+.1f} mV"
    # a positive CTLE offset needs the front end's negative code
    assert codes["ctle"] in (-7, -6)
    assert "detector" not in codes


@pytest.mark.skipif(not offset.TRIM_FSM.is_file(), reason="rtl/trim_fsm.sv is not in the tree")
def test_trim_fsm_trims_the_detector_comparator_when_present(tmp_path):
    found = figures([5.0] * 28)
    found.update(detector_offset_mv=10.3, detector_trim_step_mv=1.7)
    codes = offset.run_trim(tmp_path, found, ctle_table(-9.0))
    assert abs(10.3 + 1.7 * codes["detector"]) <= 1.7
    assert codes["ctle"] == 3


def test_model_text_rejects_a_short_ctle_table():
    table = ctle_table(5.0)
    table["high"]["bits"] = table["high"]["bits"][:4]
    with pytest.raises(offset.OffsetError):
        offset.model_text(figures([0.0] * 28), table)


TRIM_LOG = "".join(f"offset_trim comparator {n} word {32 + n % 32 if n % 2 else n % 32}\n" for n in range(28))


def test_parse_trim_log_known_answer():
    codes = offset.parse_trim_log(TRIM_LOG + "offset_trim ctle word 45\noffset_trim done at 5 ps\n")
    assert codes[(0, 0)] == 0 and codes[(0, 1)] == 1 and codes[(0, 2)] == -2 and codes[(3, 6)] == 27
    assert codes["ctle"] == -13


@pytest.mark.parametrize("text", [
    TRIM_LOG + "offset_trim ctle word 45\n",
    TRIM_LOG + "offset_trim done\n",
    TRIM_LOG.replace("comparator 5 ", "comparator 55 ") + "offset_trim ctle word 45\noffset_trim done\n",
    "offset_trim timeout in job 0\noffset_trim done\n",
    "",
])
def test_parse_trim_log_rejects_garbled_output(text):
    with pytest.raises(offset.OffsetError):
        offset.parse_trim_log(text)


def test_worst_keeps_the_sign_in_either_order():
    assert offset.worst([[1.0, -7.5], [3.0]]) == -7.5
    assert offset.worst([[-7.5, 1.0], [9.0]]) == 9.0


def test_operating_point_known_answer():
    volts = {"CTP": 0.405, "CTN": 0.395, "REF0": 0.42}
    volts.update({tap: 0.42 + 0.02 * (index - 3) for index, tap in enumerate(servo.levels.TAPS)})
    found = servo.operating_point({name: volts[node] for name, node in servo.operating_measures()})
    assert found["ctle_cm"] == pytest.approx(400.0) and found["ctle_diff"] == pytest.approx(10.0)
    assert found["ladder_center"] == pytest.approx(420.0)
    # the -120 mV comparator takes REFM3 on REFP, so its tap pair reads negative
    assert found["tap0"] == pytest.approx(-120.0) and found["tap6"] == pytest.approx(120.0)
    with pytest.raises(KeyError):
        servo.operating_point({"op_ctp": 0.4})


def test_detector_common_mode_deck_drives_four_phases_in_quadrature(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=["quad_detector"])
    deck = servo.detector_common_deck(context)
    delays = [float(re.search(rf"^V{phase} {phase}_src 0 PULSE\(0 {{vdd}} ([0-9.]+)p", deck, re.M).group(1))
              for phase in ["CKI", "CKQ", "CKIB", "CKQB"]]
    assert delays == [0.0, 125.0, 250.0, 375.0]
    assert "xdet CKI CKIB CKQ CKQB 0 0 DETCAL" in deck


def test_no_detector_in_the_netlist_gives_no_common_mode(tmp_path):
    context = kit.Context.create("tt", tmp_path, cells=["strongarm"])
    assert servo.detector_common_mode(context, tmp_path) is None


def test_block_common_mode_at_a_crossed_corner_comes_from_the_ctle(tmp_path):
    from benches.blocks import strongarm
    locked = kit.Context.create("tt", tmp_path, cells=["track_hold", "strongarm"])
    assert strongarm.common_mode(locked) == strongarm.COMMON_MODES["tt"]
    crossed = kit.Context.create("ss_cold", tmp_path, cells=["track_hold", "strongarm"])
    assert 0.35 < strongarm.common_mode(crossed) < 0.55


# code-law sweep

def straight_law(codes, zero=140.0, positive=3.0, negative=2.5):
    return {code: zero + (positive if code.startswith("+") else negative) * int(code[0] + code[1:]) for code in codes}


def test_law_codes_known_answer_and_garbled_lists():
    assert servo.law_codes("+0, -0,+4,+31,-31") == ["+0", "-0", "+4", "+31", "-31"]
    for text in ["+0,+31", "+0,-31,+31,+4,+4"]:
        with pytest.raises(servo.ServoError):
            servo.law_codes(text)
    for text in ["+0,,-31,+31", "+0,-31,+31,+32", "+0,-31,+31,32"]:
        with pytest.raises(ValueError):
            servo.law_codes(text)


def test_line_error_finds_the_worst_code_in_either_order():
    codes = ["+0", "-0", "+1", "-2", "+8", "+31", "-31"]
    assert servo.line_error(straight_law(codes)) == ("+0", 0.0)
    law = straight_law(codes)
    law["-2"] -= 7.0
    law["+8"] += 4.0
    assert servo.line_error(law) == ("-2", pytest.approx(-7.0))
    reordered = {code: law[code] for code in reversed(codes)}
    assert servo.line_error(reordered) == ("-2", pytest.approx(-7.0))
    # -0 lies on the negative line, so a gap from +0 counts as an error there
    law = straight_law(codes)
    law["-0"] += 11.0
    assert servo.line_error(law) == ("-0", pytest.approx(11.0))


def test_line_error_needs_both_ends():
    law = straight_law(["+0", "+4", "+31", "-31"])
    del law["-31"]
    law["-4"] = 130.0
    with pytest.raises(KeyError):
        servo.line_error(law)


def test_code_law_splits_the_codes_into_short_decks_and_reassembles_them(monkeypatch):
    codes = ["+0", "-0", "+4", "-4", "+31", "-31", "+16"]
    seen = {}

    def fake_groups(context, folder, groups, parallel):
        found = {}
        for name, (channels, plan, *_) in groups.items():
            seen[name] = [row[0] for row in plan]
            k = int(name[5])
            found[name] = ([[(0, 1000.0 * k + 10.0 * j + codes.index(row[0])) for j in range(7)] for row in plan], {})
        return found

    monkeypatch.setattr(servo, "run_groups", fake_groups)
    law = servo.code_law(None, "unused", [1, 3], codes)
    assert max(len(plan) for plan in seen.values()) == servo.LAW_PHASES
    assert sorted(code for name, plan in seen.items() if name.startswith("slice3") for code in plan) == sorted(codes)
    assert law[(3, 5)]["+16"] == pytest.approx(3056.0) and law[(1, 0)]["-0"] == pytest.approx(1001.0)
    assert set(law) == {(k, j) for k in (1, 3) for j in range(7)}


def test_end_code_trims_toward_the_tap():
    assert servo.end_code(61.5, 40.0) == "-31"
    assert servo.end_code(39.5, 40.0) == "+31"
    assert servo.end_code(-118.5, -150.0) == "-31"
    assert servo.end_code(-152.5, -150.0) == "+31"


def test_summarize_checks_the_sign_against_the_tap():
    found = servo.summarize(channel(-120.0), (0, -124.5), (-31, -200.5), -152.4)
    assert found["offset_mv"] == pytest.approx(-4.5) and found["trim_step_mv"] == pytest.approx(76.0 / 31)
    with pytest.raises(servo.ServoError, match="away from the offset"):
        servo.summarize(channel(-120.0), (0, -124.5), (31, -60.5), -152.4)


def test_untrimmed_offsets_take_the_range_end_from_decks_of_its_own(monkeypatch, tmp_path):
    offsets = [(-1) ** n * (2.0 * n + 1.5) for n in range(28)]
    decks = {}

    def fake_groups(context, folder, groups, parallel):
        found = {}
        for name, (channels, plan, *_) in groups.items():
            decks[name] = plan
            k = int(name[5])
            rows = []
            for row in plan:
                values = []
                for j, (channel, code) in enumerate(zip(channels, row)):
                    zero = channel.threshold_mv + offsets[7 * k + j]
                    step = 2.5 if code.startswith("+") else 3.0
                    values.append((code_value(code), zero + step * int(code)))
                rows.append(values)
            taps = {f"tap{j}": 1.25 * threshold for j, threshold in enumerate(servo.levels.THRESHOLDS_MV)}
            found[name] = (rows, taps)
        return found

    monkeypatch.setattr(servo, "run_groups", fake_groups)
    monkeypatch.setattr(servo, "detector_common_mode", lambda context, folder: None)
    result = servo.comparator_offsets(None, tmp_path)
    assert all(len(plan) == 1 for plan in decks.values()) and len(decks) == 8
    assert decks["slice0"] == [["+0"] * 7]
    # The taps sit 25 % wider than nominal. Comparator 1 (-83.5 mV) lies below its nominal threshold but
    # above its -100 mV tap, so it needs -31, and comparator 6 (133.5 mV) needs +31 to reach 150 mV.
    assert decks["slice0_end"][0] == ["-31", "-31", "-31", "+31", "+31", "+31", "+31"]
    assert result["offset_mv"][0][:2] == [pytest.approx(1.5), pytest.approx(-3.5)]
    assert result["trim_step_mv"][0][:2] == [pytest.approx(3.0), pytest.approx(3.0)]
    assert result["trim_step_mv"][0][6] == pytest.approx(2.5)
