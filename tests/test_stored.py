import dataclasses

import pytest

from benches import servo
from simulation import kit, stored

CELL_A = ".subckt a in out\nR1 in out 1k\n.ends\n"
CELL_B = ".subckt b in out\nC1 in out 1f\n.ends\n"


@pytest.fixture
def context(tmp_path, monkeypatch):
    monkeypatch.setattr(stored, "CACHE", tmp_path / "cache")
    return dataclasses.replace(kit.Context.create("tt", tmp_path, cells=[]), netlist=CELL_A + CELL_B)


def test_circuit_text_keeps_only_the_named_cells():
    whole = "* the cells of bench lane\n.param unit=1\n" + CELL_A + "* comment\n" + CELL_B
    assert stored.circuit_text(whole, ["a"]) == stored.circuit_text(".param unit=1\n" + CELL_A, ["A"])
    assert "C1" in stored.circuit_text(whole) and "C1" not in stored.circuit_text(whole, ["a"])
    assert "missing subcircuit c" in stored.circuit_text(whole, ["c"])


def test_a_change_outside_the_named_cells_keeps_the_key(context):
    other_b = dataclasses.replace(context, netlist=CELL_A + CELL_B.replace("1f", "10f"))
    other_a = dataclasses.replace(context, netlist=CELL_A.replace("1k", "10k") + CELL_B)
    assert stored.key("run", context, ["a"]) == stored.key("run", other_b, ["a"])
    assert stored.key("run", context, ["a"]) != stored.key("run", other_a, ["a"])
    assert stored.key("run", context) != stored.key("run", other_b)
    assert stored.key("run", context, ["a"], parts=[1]) != stored.key("run", context, ["a"], parts=[2])


def test_kept_computes_once_and_reads_back_json(context):
    calls = []

    def compute():
        calls.append(1)
        return {"values": (1.5, 2.5)}

    first, computed = stored.kept("run", context, compute)
    second, again = stored.kept("run", context, compute)
    assert computed and not again and len(calls) == 1
    assert first == second == {"values": [1.5, 2.5]}


def test_servo_set_is_shared_between_benches_with_other_cells(context, monkeypatch):
    calls = []

    def measure(context, folder, codes=None, parallel=servo.PARALLEL):
        calls.append(codes)
        return {"offset_mv": [[1.0]], "cpu_s": 40.0, "comparators": 29}

    monkeypatch.setattr(servo, "measure_offsets", measure)
    lane = dataclasses.replace(context, netlist="".join(f".subckt {name} a\nR1 a 0 1k\n.ends\n"
                                                        for name in servo.CELLS + ["qbuf"]))
    offset = dataclasses.replace(lane, netlist=lane.netlist.replace(".subckt qbuf a\nR1 a 0 1k\n.ends\n", ""))
    first = servo.comparator_offsets(lane, "unused")
    second = servo.comparator_offsets(offset, "unused")
    assert first["cpu_s"] == 40.0 and "reused" not in first
    assert second["cpu_s"] == 0.0 and second["reused"] and second["offset_mv"] == [[1.0]]
    servo.comparator_offsets(offset, "unused", codes={(0, 0): 3, "detector": -1})
    assert len(calls) == 2 and calls[1] == {(0, 0): 3, "detector": -1}
