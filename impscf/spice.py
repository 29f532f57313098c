"""Corner headers and ngspice runs for design work outside signoff."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-40.0, 85.0)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.8
    temp: float = 27.0
    passives: str = ""

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process corner {self.process!r}; allowed: {', '.join(PROCESSES)}")
        if not VDD_RANGE[0] <= self.vdd <= VDD_RANGE[1]:
            raise ValueError(f"supply {self.vdd} V is outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
        if not TEMP_RANGE[0] <= self.temp <= TEMP_RANGE[1]:
            raise ValueError(f"temperature {self.temp} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
        if self.passives and self.passives not in ("nom", "high", "low"):
            raise ValueError(f"unknown passive corner {self.passives!r}; allowed: nom, high, low")

    @property
    def rescap(self):
        return self.passives or PASSIVES[self.process]

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, passives {self.rescap}"


def model_lines(corner, mismatch=False):
    """The kit's model section for a corner, expanded, with its passives replaced."""
    rescap = corner.rescap
    rescap_file = "res_typical__cap_typical" if rescap == "nom" else f"res_{rescap}__cap_{rescap}"
    text = (COMBINED / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.splitlines():
        line = line.strip()
        if line.startswith(".param MC_MM_SWITCH"):
            line = f".param MC_MM_SWITCH={1 if mismatch else 0}"
        elif line.startswith(".include"):
            name = line.split()[1]
            name = re.sub(r"parameters_res_\w+", f"parameters_res_{rescap}", name)
            name = re.sub(r"parameters_cap_\w+", f"parameters_cap_{rescap}", name)
            name = re.sub(r"res_typical__cap_typical", rescap_file, name)
            line = f".include {COMBINED / name}"
        elif not line.startswith(".param"):
            continue
        lines.append(line)
    return lines


def header(corner, seed=None, options=""):
    """Models, temperature and vdd; a seed of 1 or more draws one mismatch sample."""
    lines = model_lines(corner, seed is not None)
    lines += [f".option seed={seed or 1} {options}".rstrip(), f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def cell_includes(names):
    return "".join(f".include {CELLS / (name + '.spice')}\n" for name in names)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def run(deck, workdir=None, timeout=3600, keep=None):
    """Run one deck in batch mode on one thread and return its figures and log."""
    workdir = Path(workdir or tempfile.mkdtemp(prefix="impscf_"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / (keep or "run.sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / (path.stem + ".log")).write_text(log)
    fatal = re.search(r"^(Error|.*[Ff]atal|.*Simulation interrupted|.*doAnalyses:|.*Timestep too small).*$", log, re.M)
    if result.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed in {workdir}: {reason}")
    return parse_figures(log), log
