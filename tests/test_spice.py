import os
import tomllib
from pathlib import Path

import pytest

from benches import common
from ladder import spice


def test_complex_table_reads_frequency_and_value(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" 1.0e+01  9.0e-01 -2.0e-01 \n 2.0e+01  -5.0e-01  3.0e-01 \n")
    frequency, value = spice.read_complex_table(path)
    assert frequency.tolist() == [10.0, 20.0]
    assert value.tolist() == [0.9 - 0.2j, -0.5 + 0.3j]


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1.0 2.0 3.0 4.0\n", "1.0 x 3.0\n"])
def test_garbled_complex_table_fails(tmp_path, text):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_complex_table(path)


def test_missing_complex_table_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_complex_table(tmp_path / "none.txt")


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp -40\n.param vdd=1.62\n"


@pytest.fixture
def header(tmp_path, monkeypatch):
    path = tmp_path / "signoff_header.spice"
    path.write_text(HEADER)
    monkeypatch.setitem(os.environ, "SIGNOFF_HEADER", str(path))
    return path


def test_edited_header_changes_only_its_lines(header, tmp_path):
    path = common.edited_header(tmp_path / "copy.spice", [(r"^\.temp\s+\S+\s*$", ".temp 27"),
                                         (r"^(\.option\b.*?\bseed\s*=\s*)\d+", r"\g<1>11")])
    assert path.read_text() == HEADER.replace(".temp -40", ".temp 27").replace("seed=1", "seed=11")
    assert header.read_text() == HEADER


@pytest.mark.parametrize("pattern", [r"^\.tmp\s+\S+$", r"^\.param\b.*$"])
def test_edited_header_needs_exactly_one_line(header, tmp_path, pattern):
    with pytest.raises(spice.SimulationError):
        common.edited_header(tmp_path / "copy.spice", [(pattern, "* nothing")])


def test_edited_header_never_replaces_signoffs_own(header):
    with pytest.raises(spice.SimulationError):
        common.edited_header(header, [(r"^\.temp\s+\S+\s*$", ".temp 27")])
    assert header.read_text() == HEADER


# values printed by a run

CASES = Path(__file__).resolve().parent / "cases"


def test_values_read_signs_and_exponents():
    text = "a = 1.5\nb = -2.5e-3\n  c = +3E+2\nd = .5\ne = 5.\nf = -1.0e-12\nCount_Final = 1007\n"
    assert spice.values(text) == {"a": 1.5, "b": -2.5e-3, "c": 300.0, "d": 0.5, "e": 5.0, "f": -1e-12,
                                  "count_final": 1007.0}


def test_values_keep_the_last_of_a_name():
    assert spice.values("x = 1\nx = -2\n", ["x"]) == {"x": -2.0}


@pytest.mark.parametrize("line", ["g = 1.2.3", "g = 1e", "g = 12abc", "g = nan", "g = 1.5 V", "g = --1",
                                  "g = 1,5", "g =", "g = 0x10", "g = 2 3", "g := 1"])
def test_garbled_value_is_no_number(line):
    assert "g" not in spice.values(line + "\nother = 1\n")
    with pytest.raises(spice.SimulationError):
        spice.values(line + "\nother = 1\n", ["other", "g"])


def test_missing_required_value_raises():
    text = "count_final = 1007\n"
    assert spice.values(text, ["COUNT_FINAL"]) == {"count_final": 1007.0}
    with pytest.raises(spice.SimulationError, match="done_final"):
        spice.values(text, ["count_final", "done_final"])


def test_failed_measures_of_ngspice():
    log = (CASES / "measures.log").read_text()
    assert spice.failed_measures(log) == ["deckrise", "deckrise", "controlrise", "controlrise"]
    assert spice.values(log, ["deckhalf", "controlhalf", "negative"]) == {
        "deckhalf": 5e-4, "controlhalf": 5e-4, "negative": -2.5e-3}
    for name in ("deckrise", "controlrise"):
        with pytest.raises(spice.SimulationError):
            spice.values(log, [name])


def test_failed_measure_keeps_no_stale_value():
    # ngspice leaves a failed measure at its old value, so a value printed earlier must not stand
    log = "idle = 7.3e-06\n" + (CASES / "measures.log").read_text().replace("deckrise", "idle")
    assert spice.values(log)["idle"] == 7.3e-6
    with pytest.raises(spice.SimulationError):
        spice.values(log, ["idle"])


def test_run_passes_failed_measures_and_reads_values(tmp_path):
    text = spice.run((CASES / "measures.sp").read_text(), tmp_path, "measures")
    assert set(spice.failed_measures(text)) == {"deckrise", "controlrise"}
    found = spice.values(text, ["deckhalf", "controlhalf", "negative"])
    assert (found["deckhalf"], found["controlhalf"], found["negative"]) == (
        pytest.approx(5e-4, rel=1e-4, abs=0), pytest.approx(5e-4, rel=1e-4, abs=0), -2.5e-3)


@pytest.mark.parametrize("fault", ["r1 a 0 sky130_fd_pr__nokit w=1 l=1", ".include nokit.spice", "nosuchcommand"])
def test_run_raises_on_an_error(tmp_path, fault):
    deck = (CASES / "measures.sp").read_text()
    deck = deck.replace(".control\n", ".control\n" + fault + "\n") if fault == "nosuchcommand" else \
        deck.replace("r1 a 0 1k", fault)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "fault")


# tables written by wrdata

def test_table_takes_each_vectors_own_values(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0e-06  2.0e-01  1.0e-06 -3.0e+00 \n 2.0e-06 -4.0e-01  2.0e-06  5.0e-01 \n\n")
    assert spice.read_table(path, 2) == [[1e-6, 2e-6], [0.2, -0.4], [-3.0, 0.5]]
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 1)


@pytest.mark.parametrize("text", ["", "\n\n", "1.0 2.0 3.0\n", "1.0 2.0\n1.0 2.0 3.0 4.0\n", "1.0 2.0 1.0\n"])
def test_table_of_the_wrong_shape_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 2)


@pytest.mark.parametrize("word", ["x", "1.2.3", "--1"])
def test_table_with_a_word_that_is_no_number_fails(tmp_path, word):
    path = tmp_path / "table.txt"
    path.write_text(f"1.0 2.0 1.0 3.0\n2.0 {word} 2.0 4.0\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(path, 2)


# corner headers

def test_corner_headers():
    assert spice.corner_header("tt") == f".lib {spice.KIT_LIBRARY} tt\n.temp 27.0\n.param vdd=1.8\n"
    cold = spice.corner_header("ss_cold").split("\n")
    assert cold[-3:] == [".temp -40.0", ".param vdd=1.62", ""]
    assert ".param MC_MM_SWITCH=0" in cold
    assert any(line.endswith("parameters_fet_ss.spice") for line in cold)
    assert any(line.endswith("parameters_res_high.spice") for line in cold)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in cold)
    assert not any("res_nom" in line or "cap_nom" in line or "typical" in line for line in cold)
    hot = spice.kit_header("ff", 85.0, 1.98, "low", mismatch=True).split("\n")
    assert ".param MC_MM_SWITCH=1" in hot and hot[-3:] == [".temp 85.0", ".param vdd=1.98", ""]
    assert any(line.endswith("parameters_fet_ff.spice") for line in hot)
    assert any(line.endswith("parameters_cap_low.spice") for line in hot)
    assert spice.kit_header("ss", mismatch=True).startswith(f".lib {spice.KIT_LIBRARY} ss_mm\n")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.corner_header("nokit")


# icarus reversals

@pytest.mark.parametrize("line, benign", [
    ("Error: time reversal (1.2e-06->1.1e-06) in Icarus Shim VPI!", True),
    ("Error: time reversal (1.2e-06->1.2e-06) in Icarus Shim VPI!", True),
    ("Error: time reversal (1.2e-06->0.9e-06) in Icarus Shim VPI!", False),
    ("Error: time reversal (1.1e-06->1.2e-06) in Icarus Shim VPI!", False),
    ("Error: no such vector", False)])
def test_short_reversal(line, benign):
    assert spice.short_reversal(0.2e-6)(line) is benign


def test_run_passes_only_the_lines_it_is_told_are_benign(tmp_path):
    deck = (CASES / "measures.sp").read_text().replace(".control\n", ".control\nnosuchcommand\n")
    text = spice.run(deck, tmp_path, "benign", benign=lambda line: "nosuchcommand" in line)
    assert spice.values(text, ["negative"])["negative"] == -2.5e-3
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "benign", benign=lambda line: "nokit" in line)


def test_run_keeps_its_deck_log_and_one_thread(tmp_path):
    spice.run((CASES / "measures.sp").read_text(), tmp_path / "folder", "kept")
    assert (tmp_path / "folder/kept.sp").read_text() == (CASES / "measures.sp").read_text()
    assert "negative = -0.0025" in (tmp_path / "folder/kept.log").read_text()
    assert "set num_threads=1" in (tmp_path / "folder/.spiceinit").read_text().split("\n")


@pytest.mark.parametrize("reader, variable", [(spice.signoff_header, "SIGNOFF_HEADER"),
                                               (spice.signoff_netlist, "SIGNOFF_NETLIST")])
def test_signoff_files_must_be_named(monkeypatch, reader, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(spice.SimulationError):
        reader()
    monkeypatch.setenv(variable, "/tmp/nokit.spice")
    assert reader() == '.include "/tmp/nokit.spice"\n'


def test_corners_are_the_signoff_corners():
    assert spice.CORNERS == {"tt": ("tt", 27.0, 1.80, "typ"), "ss_cold": ("ss", -40.0, 1.62, "high"),
                             "ff_hot": ("ff", 85.0, 1.98, "low")}
    limits = tomllib.loads((spice.ROOT / "signoff/filter.limits.toml").read_text())
    for corner in limits["corner"]:
        process, temp, vdd, passives = spice.CORNERS[corner["name"]]
        assert (corner["process"], corner["temp"], corner["vdd"]) == (process, temp, vdd)
        assert corner.get("res", "typ") == corner.get("cap", "typ") == passives


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_table_with_a_value_that_is_not_finite_fails(tmp_path, word):
    path = tmp_path / "table.txt"
    path.write_text(f"1.0 2.0 1.0 3.0\n2.0 {word} 2.0 4.0\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(path, 2)
