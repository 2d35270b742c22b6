"""Decks that keep only their saved vectors must save every vector that their measures and tables read."""

import re

import pytest

from benches import servo
from benches.blocks import clock_path, detector_comparator, qbuf, quad_detector
from simulation import kit

READERS = re.compile(r"(?i)^\s*(\.?meas|wrdata|let)\b")
VECTOR = re.compile(r"(?i)\bv\(([^()]+)\)")


def unsaved(deck):
    """Vectors that a measure, table or let reads and no .save line keeps; None when the deck keeps every vector."""
    lines = deck.splitlines()
    kept = [line for line in lines if line.lower().startswith(".save")]
    if not kept:
        return None
    saved = {name.lower() for line in kept for name in VECTOR.findall(line)}
    read = {name.lower() for line in lines if READERS.match(line) for name in VECTOR.findall(line)}
    return read - saved


def test_unsaved_finds_a_vector_left_out_and_a_deck_that_saves_all():
    deck = ".tran 1p 1n\n.save v(a) v(B)\n.meas tran x AVG par('v(a)-v(b)')\n.control\nwrdata w.txt v(c)\n.endc\n"
    assert unsaved(deck) == {"c"}
    assert unsaved(deck.replace("v(c)", "v(A)")) == set()
    assert unsaved(deck.replace(".save v(a) v(B)\n", "")) is None


def context(tmp_path, cells):
    return kit.Context(kit.Corner("tt", "tt", 0.7, 25.0, ()), "* header\n", kit.cell_netlist(cells), tmp_path, False)


def test_servo_deck_saves_the_nodes_of_its_operating_point(tmp_path):
    deck = servo.deck(context(tmp_path, servo.CELLS), servo.slice_channels(2), 2, "servo.vvp", "check", (0.4, 0.4))
    assert unsaved(deck) == set()
    assert all(f"v({node})" in deck.split(".save", 1)[1].splitlines()[0] for _, node in servo.operating_measures())


def test_averager_deck_saves_both_pairs_and_the_last_averager(tmp_path):
    deck = detector_comparator.averager_deck(context(tmp_path, detector_comparator.CELLS))
    assert unsaved(deck) == set()


def test_ideal_clock_deck_saves_its_table(tmp_path):
    deck = quad_detector.ideal_clock_deck(context(tmp_path, clock_path.CELLS), 2.0)
    assert unsaved(deck) == set()


def test_clock_path_decks_of_the_model_save_their_tables(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, timeout_s=3600, expect=()):
        decks.append(deck)
        raise kit.SimulationError("deck written")

    monkeypatch.setattr(quad_detector.kit, "run", run)
    with pytest.raises(kit.SimulationError):
        figures = {pair: {"averager_gain": 6e9, "null": 0.1e-12, "common": 0.32,
                          "held": dict.fromkeys(quad_detector.STAGE_NODES[pair], 0.32)} for pair in quad_detector.PAIRS}
        quad_detector.path_null(context(tmp_path, clock_path.CELLS), tmp_path, figures)
    with pytest.raises(kit.SimulationError):
        qbuf.sampled_edge_table(context(tmp_path, clock_path.CELLS), tmp_path)
    assert len(decks) == 2
    assert [unsaved(deck) for deck in decks] == [set(), set()]


def test_clock_path_deck_keeps_every_vector_unless_asked(tmp_path):
    text = clock_path.deck_text(context(tmp_path, clock_path.CELLS), "check", [], 1e-9, ["ck0", "avgp"])
    assert unsaved(text) is None
    text = clock_path.deck_text(context(tmp_path, clock_path.CELLS), "check", [], 1e-9, ["ck0", "avgp"], save_only=True)
    assert ".save v(ck0) v(avgp)" in text.splitlines()
