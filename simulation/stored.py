"""Results of block runs kept under build/cache, keyed by everything that they depend on."""

import fcntl
import functools
import hashlib
import json
import re

from simulation import kit, mismatch

CACHE = kit.ROOT / "build" / "cache"
SOURCES = ("benches", "model", "simulation", "lane", "channel", "rtl")


@functools.cache
def sources_digest():
    digest = hashlib.sha256()
    for top in SOURCES:
        for path in sorted((kit.ROOT / top).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(kit.ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def circuit_text(netlist, cells=None):
    """The netlist without comment lines, and with cells given only those subcircuits and what lies outside any.

    A bench that runs a block with a few cells and one that holds the whole lane then give the same text
    for that block, because unused subcircuits do not change a run."""
    outside, blocks, current = [], {}, None
    for line in netlist.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        opened = re.match(r"(?i)\.subckt\s+(\S+)", stripped)
        if opened:
            current = opened.group(1).lower()
            blocks[current] = []
        if current is None:
            outside.append(stripped)
        else:
            blocks[current].append(stripped)
        if re.match(r"(?i)\.ends\b", stripped):
            current = None
    names = sorted(blocks) if cells is None else sorted(name.lower() for name in cells)
    return "\n".join(outside + [line for name in names for line in blocks.get(name, [f"missing subcircuit {name}"])])


def key(kind, context, cells=None, parts=None):
    text = "\0".join([kind, str(mismatch.SEED), f"{context.wire_scale:g}", context.header,
                      circuit_text(context.netlist, cells), json.dumps(parts, sort_keys=True, default=str),
                      sources_digest()])
    return hashlib.sha256(text.encode()).hexdigest()[:32]


def kept(kind, context, compute, cells=None, parts=None):
    """compute() once for this key, or its stored result, both as read back from JSON. Returns
    (result, True when computed here).

    A lock holds a second process with the same key until the first has written its result, so two
    benches at one corner never run the same decks side by side."""
    folder = CACHE / kind
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / f"{key(kind, context, cells, parts)}.json"
    with open(stored.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            return json.loads(stored.read_text()), False
        text = json.dumps(compute())
        partial = stored.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(stored)
        return json.loads(text), True
