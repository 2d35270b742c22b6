"""Global route log, corner report and global route hook of the layout bench, on small cases."""

import os
import subprocess
from pathlib import Path

import pytest

from benches import flow, layout

CASES = Path(__file__).parent / "cases" / "layout"


def read(name):
    return (CASES / name).read_text()


# Global route log

def test_overflow_known_answer():
    layers, total = layout.route_overflow(read("grt.log"))
    assert total == 13
    assert layers == {"M1": 0, "M2": 9, "M3": 4, "M4": 0, "M5": 0, "M6": 0, "M7": 0}


def test_clean_route_has_no_overflow():
    layers, total = layout.route_overflow(read("grt_clean.log"))
    assert total == 0
    assert set(layers) == {"M1", "M2", "M3", "M4", "M5", "M6", "M7"}


@pytest.mark.parametrize("name", ["grt_garbled.log", "grt_total_not_sum.log", "grt_cut_short.log",
                                  "grt_two_routes.log", "grt_no_report.log", "grt_no_header.log"])
def test_global_route_log_that_cannot_be_read_fails(name):
    with pytest.raises(flow.FlowError):
        layout.route_overflow(read(name))


def test_empty_global_route_log_fails():
    with pytest.raises(flow.FlowError):
        layout.route_overflow("")


# Corner report at global route

def test_corner_slacks_known_answer():
    slacks, registers = flow.corner_slacks(read("corners.rpt"))
    assert slacks == {("slow", "setup"): 65.86, ("slow", "hold"): 20.23,
                      ("fast", "setup"): 84.58, ("fast", "hold"): 20.54}
    assert registers == (986, 986)


def test_worst_slack_over_both_corners_in_either_order():
    slacks, _ = flow.corner_slacks(read("corners.rpt"))
    assert flow.worst_slack(slacks, "setup") == (65.86, "slow")
    assert flow.worst_slack(slacks, "hold") == (20.23, "slow")
    turned, _ = flow.corner_slacks(read("corners_turned.rpt"))
    assert flow.worst_slack(turned, "setup") == (-3.25, "fast")
    assert flow.worst_slack(turned, "hold") == (20.23, "fast")


def test_corner_report_with_an_unread_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(read("corners_garbled.rpt"))


# Bench

def test_bench_past_its_time_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "TIME_OUT_S", 0)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setattr(layout.flow.shutil, "which", lambda tool: "/bin/" + tool)
    assert layout.main(["--folder", str(tmp_path / "run")]) == 1
    assert "ran past" in capsys.readouterr().err


# Global route hook

HOOK = Path(__file__).parents[1] / "flow" / "layout_congestion.tcl"


def run_hook(tmp_path, recover_power, body=""):
    script = tmp_path / "hook.tcl"
    script.write_text(f"source {HOOK}\n{body}\n")
    environment = {**os.environ, "RECOVER_POWER": recover_power}
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], env=environment,
                          capture_output=True, text=True, timeout=120)


def test_hook_leaves_out_the_incremental_route(tmp_path):
    done = run_hook(tmp_path, "0", "global_route -start_incremental\nglobal_route -end_incremental")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("left out") == 2


def test_hook_with_power_recovery_fails(tmp_path):
    done = run_hook(tmp_path, "5")
    assert done.returncode != 0
    assert "power recovery" in done.stdout + done.stderr


def test_hook_leaves_out_pin_access(tmp_path):
    done = run_hook(tmp_path, "0", "pin_access -via_in_pin_bottom_layer M2")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "pin_access -via_in_pin_bottom_layer M2 left out" in done.stdout
