"""ngspice decks and runs: one process and one thread a run, in a folder of its own."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

PDK = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")
OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=0.1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DATA_LINE = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*")


class SpiceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str  # of cornerMOSlv.lib
    vdd: float
    temperature: float


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
}


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(value) / PDK
    if not root.is_dir():
        raise SpiceError(f"PDK_ROOT names {value}, which holds no {PDK}")
    return root


def header(corner, title):
    """Title, models, temperature and options of every deck."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return "\n".join([
        f"* {title} at {corner.name}",
        f".lib {models} {corner.section}",
        f".temp {corner.temperature:g}",
        OPTIONS,
    ])


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def pwl(points):
    """An ngspice vector of time, value pairs for alter @source[pwl]."""
    return "[ " + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + " ]"


def run(folder, deck, name="run"):
    """Run one deck in folder with a single thread; the log is kept, and any error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # ngspice takes SPICE_USERINIT_DIR before the run folder, and signoff sets it for its own runs
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|could not find|no such|singular matrix|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder / path.name}: {shown}")
    return log


def read_data(path, columns):
    """A wrdata file with one time column and the given number of value columns."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if not DATA_LINE.fullmatch(line):
            raise SpiceError(f"{path.name}:{number}: can't read {line.strip()[:60]!r}")
        words = line.split()
        if len(words) != columns + 1:
            raise SpiceError(f"{path.name}:{number}: {len(words)} columns, expected {columns + 1}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise SpiceError(f"{path.name}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SpiceError(f"{path.name}: time does not increase")
    return data


def read_echo(log, tag, count):
    """Lines 'tag index value ...' that a deck echoed, as {index: [values]}; each index once."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            index, values = int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise SpiceError(f"can't read the line {line.strip()[:80]!r}") from None
        if index in found or len(values) != count:
            raise SpiceError(f"unexpected line {line.strip()[:80]!r}")
        found[index] = values
    return found
