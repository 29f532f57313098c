"""Run a committed bench deck here, the way signoff assembles it."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from impscf import decks, spice

BENCHES = spice.ROOT / "benches"


def expand(path, seen=()):
    """Deck text with its .include lines inlined, relative to each including file."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            lines.append(f"* from {match[1]}")
            lines.extend(expand(path.parent / match[1], seen + (path,)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def leaf_cell(name):
    """A listed cell as signoff hands it to a deck: its own .include lines dropped."""
    text = (spice.CELLS / f"{name}.spice").read_text()
    return "".join(line for line in text.splitlines(keepends=True) if not re.match(r"^\s*\.include", line, re.I))


def assemble(bench, corner, seed=None, params=None):
    """Title, corner header, leaf cells, the bench body and its parameters."""
    body = expand(BENCHES / f"{bench}.sp")
    title, _, rest = body.partition("\n")
    cells = "".join(leaf_cell(name) for name in decks.LEAF_CELLS)
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return f"{title}\n{spice.header(corner, seed)}{extra}{cells}{rest}"


def run(bench, corner, folder, seed=None, params=None, post=None):
    """Run a deck and its post script; returns the figures and the CPU seconds of ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    before = os.times()
    figures, log = spice.run(assemble(bench, corner, seed, params), workdir=folder)
    after = os.times()
    (folder / "run.log").write_text(log)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if post:
        result = subprocess.run([sys.executable, str(BENCHES / post)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise spice.SimulationError(f"{post} failed: {result.stderr.strip().splitlines()[-1:]}")
        figures.update(spice.parse_figures(result.stdout))
    return figures, cpu
