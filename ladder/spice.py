"""ngspice in batch mode, one run folder a worker, one thread a run."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
# corners of the sign-off run: process, temperature, supply, passives
CORNERS = {
    "tt": ("tt", 27.0, 1.80, "typ"),
    "ss_cold": ("ss", -40.0, 1.62, "high"),
    "ff_hot": ("ff", 85.0, 1.98, "low"),
}
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10"]

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|could not find a valid modelname|"
                    r"^Too (few|many) parameters for subcircuit|Message: .*(failed to|cannot open)|"
                    r"already run and can not be reused", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def kit_header(process="tt", temp=27.0, vdd=1.8, passives="typ", mismatch=False):
    """Model cards of one corner, for runs outside signoff. passives is typ, low or high (res and cap together)."""
    if passives == "typ":
        lines = [f".lib {KIT_LIBRARY} {process}{'_mm' if mismatch else ''}"]
    else:
        # the kit pairs its passive corners with typical transistors only, so the section is written out here
        lines = [line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                 .replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
                 for line in _section(process + ("_mm" if mismatch else ""))]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def corner_header(name, mismatch=False):
    process, temp, vdd, passives = CORNERS[name]
    return kit_header(process, temp, vdd, passives, mismatch)


def _section(name):
    text = KIT_LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        if line.startswith(".include "):
            yield f".include {KIT_LIBRARY.parent / line.split()[1]}"
        elif line.startswith("."):
            yield line


def signoff_header():
    """The header that signoff wrote for this corner and sample."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SimulationError("SIGNOFF_HEADER is not set: run this bench through signoff")
    return f'.include "{path}"\n'


def signoff_netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST is not set: run this bench through signoff")
    return f'.include "{path}"\n'


def run(deck, folder, name="run", minutes=30, benign=None):
    """Run a whole deck (title line first) and return its output. Any error raises SimulationError,
    except the lines for which benign(line) is true."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    failed = [line.strip() for line in text.split("\n")
              if ERRORS.search(line) and not FAILED_MEASURE.match(line) and not (benign and benign(line))]
    if done.returncode != 0 or failed:
        raise SimulationError(f"{path}: " + (failed[0] if failed else f"ngspice exit code {done.returncode}"))
    return text


def failed_measures(text):
    return [(match[1] or match[2]).lower() for match in FAILED_MEASURE.finditer(text)]


def values(text, required=()):
    """{name: last value} of the 'name = number' lines. A required name that is missing or failed raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    failed = set(failed_measures(text))
    missing = [name for name in required if name.lower() in failed or name.lower() not in found]
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Columns written by wrdata (each vector as its own x, y pair), as lists of floats."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 2 * columns for row in rows):
        raise SimulationError(f"{path}: expected {columns} vectors a row")
    found = [[float(row[0]) for row in rows]] + [[float(row[2 * k + 1]) for row in rows] for k in range(columns)]
    if not all(math.isfinite(value) for column in found for value in column):
        raise SimulationError(f"{path}: a value is not finite")
    return found


def read_complex_table(path):
    """wrdata of one complex vector: frequency and the complex values."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 3 for row in rows):
        raise SimulationError(f"{path}: expected frequency, real and imaginary parts")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")


def short_reversal(longest_s):
    """Icarus runs ahead of ngspice when an analog step is rejected and retried. The shim reports it, and
    goes on, and a reversal shorter than the largest analog step moves no clock edge by more than one
    cycle. A longer one is an error."""
    def benign(line):
        match = REVERSAL.search(line)
        return bool(match) and 0 <= float(match[1]) - float(match[2]) <= longest_s
    return benign
