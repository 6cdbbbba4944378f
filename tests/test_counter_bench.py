import sys

import pytest

from benches import counter

LOG = """case 20 kHz, 1 MHz clock: count 800 against 800 sampled, done on edge 6073 against 6073
miss: osc stuck low, 1 MHz clock: count 0000 at the timeout, not ffff
cases = 53
failures = 3
"""


def test_figure_reads_its_own_line():
    assert counter.figure(LOG, "failures") == 3
    assert counter.figure(LOG, "cases") == 53


def test_figure_ignores_a_longer_name():
    assert counter.figure("unknown_outputs_rtl = 9\nunknown_outputs = 2\n", "unknown_outputs") == 2


@pytest.mark.parametrize("text", [
    "",
    "cases = 53\n",
    "failures: 0\n",
    "the run ended with failures = 0\n",
])
def test_a_missing_figure_raises(text):
    with pytest.raises(counter.BenchError, match="no failures"):
        counter.figure(text, "failures")


@pytest.mark.parametrize("value", ["-1", "1.5", "x", "", "0 0", "1e3"])
def test_a_garbled_figure_raises(value):
    with pytest.raises(counter.BenchError, match="not a count"):
        counter.figure(f"failures = {value}\n", "failures")


def test_a_figure_printed_twice_raises():
    with pytest.raises(counter.BenchError, match="2 times"):
        counter.figure("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0), (2, 5)])
def test_unknown_outputs_add_over_both_runs_in_either_order(first, second):
    runs = [f"unknown_outputs = {first}\n", f"unknown_outputs = {second}\n"]
    assert counter.unknown_outputs(*runs) == first + second
    assert counter.unknown_outputs(*reversed(runs)) == first + second


def test_a_reset_run_without_its_figure_raises():
    with pytest.raises(counter.BenchError, match="reset test 2: no unknown_outputs"):
        counter.unknown_outputs("unknown_outputs = 0\n", "trials = 40\n")


def test_misses_are_listed_and_nothing_else():
    text = LOG + "unknown: trial 2: done x at 15.0 ns\ntrials = 40\n"
    assert counter.misses(text) == ["miss: osc stuck low, 1 MHz clock: count 0000 at the timeout, not ffff",
                                    "unknown: trial 2: done x at 15.0 ns"]


def test_a_failing_tool_raises(tmp_path):
    with pytest.raises(counter.BenchError, match="exit code 3"):
        counter.run([sys.executable, "-c", "import sys; print('broken'); sys.exit(3)"], tmp_path, "broken")
    assert "broken" in (tmp_path / "broken.log").read_text()


def test_a_missing_tool_raises(tmp_path):
    with pytest.raises(counter.BenchError, match="not installed"):
        counter.run(["iverilog-not-installed", "-V"], tmp_path, "missing")
