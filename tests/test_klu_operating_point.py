"""KLU decks whose operating point fails start again from the default solver's."""

import pytest

from simulation import kit

DECK = """* klu restart
.option rshunt=1e9 klu
V1 a 0 0.7
R1 a b 1k
C1 b 0 1p
.tran 1p 10p
.control
alter R1 resistance=2k
set wr_singlescale
run
wrdata out.dat v(b)
.endc
.end
"""


# seed

def test_chosen_seed_moves_every_draw_until_the_named_one_is_back():
    from simulation import mismatch

    path = "xlane.xs3.xc0.nsp"
    named = mismatch.shift(path)
    mismatch.use_seed("thalweg-rx-8")
    try:
        assert mismatch.current_seed() == "thalweg-rx-8"
        assert mismatch.shift(path) == mismatch.shift(path, seed="thalweg-rx-8") != named
        with pytest.raises(ValueError):
            mismatch.use_seed(" ")
    finally:
        mismatch.use_seed(mismatch.SEED)
    assert mismatch.shift(path) == named


# deck rewriting

def test_operating_point_deck_keeps_the_setup_and_drops_klu_and_the_analyses():
    text = kit.operating_point_deck(DECK, "table.ic")
    lines = text.splitlines()
    assert ".option rshunt=1e9" in lines
    assert not kit.uses_klu(text)
    assert "alter R1 resistance=2k" in lines and "set wr_singlescale" in lines
    assert lines[-4:] == ["op", "wrnodev table.ic", ".endc", ".end"]
    assert "run" not in lines and not any(line.startswith("wrdata") for line in lines)
    assert lines.count(".control") == 1


def test_deck_without_a_control_block_gets_one():
    deck = "* plain\n.option klu\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.end\n"
    lines = kit.operating_point_deck(deck, "t.ic").splitlines()
    assert lines[-5:] == [".control", "op", "wrnodev t.ic", ".endc", ".end"]
    assert ".option" in lines


def test_options_line_is_found_in_any_case_and_spacing():
    assert kit.uses_klu(".OPTIONS  KLU rshunt=1e9\n")
    assert kit.uses_klu("* x\n.option rshunt=1e9 klu\n")
    assert not kit.uses_klu("* a deck that names klu in a comment\n.option rshunt=1e9\n")
    assert kit.without_klu(".option rshunt=1e9 klu\n") == ".option rshunt=1e9\n"


def test_nodesets_from_a_node_table(tmp_path):
    table = tmp_path / "op.ic"
    table.write_text("* Intermediate Transient Solution\n* Circuit: x\n.ic v(a) = 0.7\n.ic v(xc3_0.xn) = 0.351516\n"
                     ".ic v(n.xc3_0.nlatn#t) = 0.1\n.ic v(b) = -2.5e-05\n")
    assert kit.nodesets(table) == [".nodeset v(a)=0.7", ".nodeset v(xc3_0.xn)=0.351516", ".nodeset v(b)=-2.5e-05"]


def test_unparsed_table_line_fails(tmp_path):
    table = tmp_path / "op.ic"
    table.write_text(".ic v(a) = 0.7\n.ic v(b) = nan\n")
    with pytest.raises(kit.SimulationError, match="unparsed"):
        kit.nodesets(table)


def test_empty_table_fails(tmp_path):
    table = tmp_path / "op.ic"
    table.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(kit.SimulationError, match="no node voltages"):
        kit.nodesets(table)


def test_nodesets_go_ahead_of_the_control_block():
    lines = kit.with_nodesets(DECK, [".nodeset v(a)=0.7"]).splitlines()
    assert lines.index(".nodeset v(a)=0.7") == lines.index(".control") - 1
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert kit.with_nodesets("* x\nR1 a 0 1\n", [".nodeset v(a)=0"]).splitlines()[-2:] == [".nodeset v(a)=0", ".end"]


# runs on ngspice

def test_deck_with_no_operating_point_on_either_solver_fails(tmp_path):
    deck = "* two sources\n.option klu\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(kit.SimulationError, match="sources_op"):
        kit.run(deck, tmp_path, "sources", timeout_s=60)
    assert (tmp_path / "sources_klu.log").exists()


def test_other_failures_are_not_run_again(tmp_path):
    deck = "* unknown model\n.option klu\nV1 a 0 1\nQ1 a a 0 nomodel\n.tran 1p 10p\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(kit.SimulationError):
        kit.run(deck, tmp_path, "bad", timeout_s=60)
    assert not (tmp_path / "bad_op.sp").exists()


# The T/H carry deck's operating point on seed thalweg-rx-8 at ff_cold failed under KLU (about 45 CPU-s
# to fail, 35 more for the default solver's op), so this test takes about 85 s.
def test_carry_deck_reaches_its_operating_point_on_another_seed(tmp_path):
    from benches.blocks import track_hold
    from simulation import mismatch

    context = kit.Context.create("ff_cold", tmp_path)
    mismatch.use_seed("thalweg-rx-8")
    try:
        deck = track_hold.carry_deck(context)
    finally:
        mismatch.use_seed(mismatch.SEED)
    assert kit.uses_klu(deck)
    head, control = deck.split(".control\n")
    head = "\n".join(line for line in head.splitlines() if not line.startswith(".save")) + "\n"
    alters = [line for line in control.splitlines() if line.startswith("alter ")]
    assert len(alters) > 1000
    operating_point = head + "\n".join([".control", *alters, "op", "let output_level = v(ctp)", "print output_level",
                                         ".endc", ".end"]) + "\n"

    values = kit.measures(kit.run(operating_point, tmp_path, "carry_op", timeout_s=600, expect=["output_level"]))
    assert (tmp_path / "carry_op_klu.log").exists()
    default = next(line for line in kit.nodesets(tmp_path / "carry_op_op.ic") if line.startswith(".nodeset v(ctp)="))
    assert values["output_level"] == pytest.approx(float(default.split("=")[1]), abs=1e-4)
    assert 0.3 < values["output_level"] < context.corner.vdd
