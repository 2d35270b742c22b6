"""Runs the RTL testbenches, the replay bench, Verilator lint and a Yosys synthesis."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ["capture", "deserializer", "equalizer", "prbs", "rx_datapath"]
SOURCES = [RTL / f"{name}.sv" for name in MODULES]
LOGIC_MODULES = MODULES + ["trim_fsm", "quad_loop", "train_seq", "regs", "thalweg_logic"]
LOGIC_SOURCES = [RTL / f"{name}.sv" for name in LOGIC_MODULES]
REPLAY = ROOT / "benches" / "rtl" / "lane_replay_tb.sv"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(CASES))
import make_replay_events  # noqa: E402


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def build(tmp_path, bench, sources, name):
    image = tmp_path / f"{name}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-I", str(RTL), "-o", str(image), str(bench), *map(str, sources)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def simulate(image, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("bench, sources", [
    ("capture_tb", ["capture", "deserializer"]),
    ("equalizer_tb", ["equalizer"]),
    ("prbs_tb", ["prbs"]),
    ("reset_tb", MODULES),
    ("logic_reset_tb", LOGIC_MODULES),
    ("quad_loop_tb", ["quad_loop"]),
    ("trim_fsm_tb", ["trim_fsm"]),
])
def test_bench(tmp_path, bench, sources):
    image = build(tmp_path, ROOT / "tests" / "rtl" / f"{bench}.sv", [RTL / f"{name}.sv" for name in sources], bench)
    result = simulate(image)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout and "FAIL" not in result.stdout


@pytest.fixture(scope="module")
def replay_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("replay"), REPLAY, SOURCES, "lane_replay_tb")


def test_replay_events_file_is_current():
    events = CASES / "replay_prbs7.events"
    lines = [line for line in events.read_text().splitlines() if not line.startswith("#")]
    assert lines == make_replay_events.events()


def test_replay_prbs7(tmp_path, replay_image):
    decisions = tmp_path / "decisions.txt"
    result = simulate(replay_image, f"+events={CASES / 'replay_prbs7.events'}", f"+decisions={decisions}",
                      "+reset_ps=1500", "+main=16", "+pre=0", "+post=0", "+h1=0", "+three_taps=1")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr

    rows = [line.split() for line in decisions.read_text().splitlines()]
    assert [int(index) for index, _ in rows] == list(range(len(rows)))
    assert all(re.fullmatch("[01]{16}", bits) for _, bits in rows)
    received = [int(bit) for _, bits in rows for bit in bits]
    assert len(received) >= 16 * 15

    # Decisions must equal the sent bits at exactly one latency
    sent = make_replay_events.sent_bits()
    matches = [offset for offset in range(len(sent) - len(received) + 1)
               if sent[offset:offset + len(received)] == received]
    assert len(matches) == 1, f"{len(received)} bits, matching offsets {matches}"
    print(f"bits compared = {len(received)}, errors = 0, first bit = symbol {matches[0]}")
    assert re.search(r"locked 1 lost 0 bits \d+ errors 0", result.stdout)


def test_replay_missing_events(tmp_path, replay_image):
    result = simulate(replay_image, f"+events={tmp_path / 'nothing.events'}", f"+decisions={tmp_path / 'd.txt'}")
    assert result.returncode != 0
    assert "cannot open events file" in result.stdout + result.stderr


def test_replay_without_events_argument(tmp_path, replay_image):
    result = simulate(replay_image, f"+decisions={tmp_path / 'd.txt'}")
    assert result.returncode != 0


@pytest.mark.parametrize("bad_line", [
    "100 1",
    "100 1 0000000 7",
    "100 g 0000000",
    "100 1 000000",
    "100 1 00000000",
    "1e3 1 0000000",
    "-100 1 0000000",
    "100 1 00x0000",
    "garbage",
    "50 1 0000000",
])
def test_replay_garbled_events(tmp_path, replay_image, bad_line):
    events = tmp_path / "bad.events"
    events.write_text(f"0 0 0000000\n125 1 0000000\n{bad_line}\n375 3 0000000\n")
    result = simulate(replay_image, f"+events={events}", f"+decisions={tmp_path / 'd.txt'}")
    assert result.returncode != 0, result.stdout
    assert "line 3" in result.stdout + result.stderr


@pytest.mark.parametrize("module", LOGIC_MODULES)
def test_verilator_lint(module):
    tops = {"rx_datapath": SOURCES, "thalweg_logic": LOGIC_SOURCES}
    sources = tops.get(module, [RTL / f"{module}.sv"])
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", f"-I{RTL}", "--top-module", module, *map(str, sources)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# Output net of the word clock's divider flop after synthesis, for each top
WORD_CLOCK = {"rx_datapath": "capture.word_clock", "thalweg_logic": "datapath.capture.word_clock"}


def word_clock_selection(top):
    """Yosys commands that fail unless exactly one flop drives the word clock's net, and that name it."""
    flop = f"w:{WORD_CLOCK[top]} %ci1:+[Q] t:$_DFF* %i"
    return f"autoname; select -assert-count 1 {flop}; select -list {flop}"


@pytest.mark.parametrize("top, sources", [("rx_datapath", SOURCES), ("thalweg_logic", LOGIC_SOURCES)])
def test_yosys_synth(tmp_path, top, sources):
    script = (f"read_slang -I {RTL} {' '.join(map(str, sources))} --top {top}; synth -top {top}; stat; "
              f"{word_clock_selection(top)}")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=300,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    statistics = result.stdout[result.stdout.rindex("Printing statistics"):]
    cells = re.findall(r"^\s+(\d+)\s+(\$_\w+)", statistics, re.MULTILINE)
    total = int(re.search(r"^\s+(\d+) cells", statistics, re.MULTILINE).group(1))
    flops = sum(int(count) for count, name in cells if "DFF" in name)
    print(f"{top} cells = {total}, flops = {flops}")
    for count, name in cells:
        print(f"  {name} = {count}")
    assert total > 0 and flops > 0
    named = re.findall(rf"^{top}/({re.escape(WORD_CLOCK[top])}\S*)$", result.stdout, re.MULTILINE)
    assert len(named) == 1, result.stdout[-2000:]
    print(f"word clock flop = {named[0]}")


def test_word_clock_selection_fails_without_the_named_flop(tmp_path):
    # A copy whose divider flop has another name must fail the selection
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    capture = copy / "capture.sv"
    capture.write_text(capture.read_text().replace("word_clock", "divider_bit"))
    sources = [copy / f"{name}.sv" for name in MODULES]
    script = (f"read_slang -I {copy} {' '.join(map(str, sources))} --top rx_datapath; synth -top rx_datapath; "
              f"{word_clock_selection('rx_datapath')}")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr
