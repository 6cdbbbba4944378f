"""The counter's self-checking bench and its reset test, built from source with Icarus. The reset test
runs on the RTL and on Yosys's generic gates, where an unknown state is not hidden by the RTL's if."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/osc_counter.sv"]
BENCH = ["tb/oscillator_model.sv", "tb/counter_tb.sv"]
RESET = ["tb/counter_reset_tb.sv"]
MINUTES = 5


class BenchError(RuntimeError):
    pass


def folder():
    path = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/tb"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, where, name):
    """Run one tool, keep its output in name.log, and return it. A missing tool or a failure raises."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise BenchError(f"{name}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: {command[0]} ran past {MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (Path(where) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        last = text.strip().split("\n")[-1] if text.strip() else "no output"
        raise BenchError(f"{name}: {command[0]} exit code {done.returncode}: {last}")
    return text


def figure(text, name, source="log"):
    """The one whole number printed as 'name = N' on a line of its own."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{source}: no {name}")
    if len(found) > 1:
        raise BenchError(f"{source}: {name} printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{source}: {name} is {found[0].strip()!r}, not a count")
    return int(found[0])


def unknown_outputs(*texts):
    """Unknown outputs summed over the reset test's runs, each of which must print its figure."""
    return sum(figure(text, "unknown_outputs", f"reset test {number}") for number, text in enumerate(texts, 1))


def misses(text):
    return [line for line in text.split("\n") if line.startswith(("miss:", "unknown:"))]


def simulate(sources, top, where, name, flags=()):
    vvp = Path(where) / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", *flags, "-s", top, "-o", str(vvp), *sources], where, f"{name}_build")
    return run(["vvp", "-n", str(vvp)], where, name)


def gates(where):
    """osc_counter mapped to Yosys's generic cells, and the cells' simulation models."""
    netlist = Path(where) / "osc_counter_gates.v"
    script = f"read_verilog -sv {' '.join(RTL)}; synth -top osc_counter -flatten; write_verilog -noattr {netlist}"
    run(["yosys", "-q", "-p", script], where, "synth")
    data = run(["yosys-config", "--datdir"], where, "yosys_datdir").strip()
    cells = Path(data) / "simcells.v"
    if not cells.is_file():
        raise BenchError(f"synth: {cells} is missing")
    return [str(cells), str(netlist)]


def main():
    where = folder()
    try:
        for tool in ("iverilog", "vvp", "yosys", "yosys-config"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        bench = simulate(RTL + BENCH, "counter_tb", where, "counter_tb")
        failures = figure(bench, "failures", "counter_tb")
        figure(bench, "cases", "counter_tb")
        reset_rtl = simulate(RTL + RESET, "counter_reset_tb", where, "reset_rtl")
        reset_gates = simulate(gates(where) + RESET, "counter_reset_tb", where, "reset_gates", ["-Wno-timescale"])
        unknown = unknown_outputs(reset_rtl, reset_gates)
    except BenchError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    for line in misses(bench):
        print(f"counter_tb {line}")
    for name, text in (("reset_rtl", reset_rtl), ("reset_gates", reset_gates)):
        for line in misses(text):
            print(f"{name} {line}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
