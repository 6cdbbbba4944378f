import os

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
