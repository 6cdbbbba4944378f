import math

import pytest

from ladder import gmid

# (l_um, vds, vgs, id_per_um, gm_id, gm_gds, ft_hz, cgg_per_um), one length and vds in a shuffled order
ROWS = [[1.0, 0.3, 0.5, 2e-7, 20.0, 90.0, 1e7, 2e-15], [1.0, 0.3, 0.9, 8e-6, 8.0, 40.0, 9e8, 2e-15],
        [1.0, 0.6, 0.7, 1e-6, 30.0, 99.0, 1e8, 2e-15], [1.0, 0.3, 0.3, 1e-9, 25.0, 95.0, 1e6, 2e-15],
        [2.0, 0.3, 0.7, 5e-7, 14.0, 80.0, 5e7, 4e-15], [1.0, 0.3, 0.7, 1e-6, 12.0, 60.0, 1e8, 2e-15]]


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_nearest_comes_down_from_strong_inversion(rows):
    assert gmid.nearest(rows, 1.0, 10)[2] == 0.7
    assert gmid.nearest(rows, 1.0, 12)[2] == 0.7
    assert gmid.nearest(rows, 1.0, 12.5)[2] == 0.5
    assert gmid.nearest(rows, 1.0, 21)[2] == 0.3
    assert gmid.nearest(rows, 1.0, 26) is None
    assert gmid.nearest(rows, 1.0, 26, vds=0.6)[4] == 30.0
    assert gmid.nearest(rows, 2.0, 10)[4] == 14.0
    assert gmid.nearest(rows, 4.0, 10) is None


def test_tables_read_back_and_look_up(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "FOLDER", tmp_path)
    gmid.write(tmp_path / "nfet_01v8_lvt_tt.csv", gmid.COLUMNS, ROWS)
    assert gmid.load("nfet_01v8_lvt") == ROWS
    found = gmid.lookup("nfet_01v8_lvt", 1.0, 10)
    assert found == dict(zip(gmid.COLUMNS, ROWS[5]))
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8_lvt", 1.0, 40)
    with pytest.raises(FileNotFoundError):
        gmid.load("nfet_01v8_lvt", "ss_cold")
    with pytest.raises(FileNotFoundError):
        gmid.load("nfet_01v8_lvt", noise=True)


def test_device_lines_of_either_polarity():
    assert gmid._device_line("nfet_01v8", 0.5, 1, 0.3) == (
        "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\nvd d 0 0.3\n")
    assert gmid._device_line("pfet_01v8", 2, -1, 0.6).endswith("l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\nvd d 0 -0.6\n")


@pytest.fixture
def swept(monkeypatch, tmp_path):
    """Every run of the sweep returns one table of five points: vgs, |id|, gm, gds, |cgg|."""
    decks = []
    table = [[0.0, -0.2, -0.4, -0.6, -0.8], [1e-15, 1e-9, 4e-8, 1e-6, 5e-6], [1e-13, 2.5e-8, 8e-7, 1e-5, 3e-5],
             [1e-14, 1e-10, -1e-12, 1e-7, 4e-7], [1e-15, 2e-15, 2e-15, 2e-15, 0.0]]
    monkeypatch.setattr(gmid.spice, "run", lambda deck, folder, name: decks.append((deck, name)))
    monkeypatch.setattr(gmid.spice, "read_table", lambda path, columns: table)
    monkeypatch.setattr(gmid.spice, "corner_header", lambda corner: f"* {corner}\n")
    return decks


def test_sweep_rows(swept, tmp_path):
    rows = gmid._sweep("pfet_01v8", "tt", tmp_path)
    # the first point carries 1 fA and the third a negative gds: both are left out
    per_run = [[0.2, 1e-9, 25.0, 250.0, 2.5e-8 / (2 * math.pi * 2e-15), 2e-15],
               [0.6, 1e-6, 10.0, 100.0, 1e-5 / (2 * math.pi * 2e-15), 2e-15],
               [0.8, 5e-6, 6.0, 75.0, 0.0, 0.0]]
    expected = [[length, vds] + row for length in gmid.LENGTHS_UM for vds in gmid.VDS for row in per_run]
    assert len(rows) == len(expected) == 30
    for row, want in zip(rows, expected):
        assert row[:3] == want[:3]
        assert row[3:] == [near(value, 1e-12) if value else 0.0 for value in want[3:]]
    deck, name = swept[0]
    assert name == "pfet_01v8_0.5_0.3"
    assert "dc vg 0 -1.8 -0.01" in deck and "vd d 0 -0.3" in deck
    assert "l=0.5 " in deck and "* tt\n" in deck
    assert [name for _, name in swept][-1] == "pfet_01v8_8_0.6"


def test_noise_gamma_from_the_thermal_density(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(gmid.spice, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(gmid.spice, "read_table", lambda path, columns: [[1e3, 1e5], [3e-7, 2e-8]])
    monkeypatch.setattr(gmid.spice, "corner_header", lambda corner: f"* {corner}\n")
    rows = [[length, vds, 0.5, 1e-7, 20.0, 90.0, 1e7, 2e-15] for length in gmid.LENGTHS_UM for vds in gmid.VDS]
    found = gmid._noise("nfet_01v8", "ff_hot", rows, tmp_path)
    # gm = 20 x 100 nA = 2 uA/V at 85 C: gamma = (20 nV)^2 x 2e-6 / (4 k 358.15 K)
    gamma = 4e-16 * 2e-6 / (4 * 1.380649e-23 * 358.15)
    assert found == [[length, vds, 0.5, 20.0, 3e-7, 2e-8, near(gamma, 1e-12)]
                     for length in gmid.LENGTHS_UM for vds in gmid.VDS]
    assert "alter vg dc=0.5" in decks[0] and "noise v(out) vg dec 1 1k 100k" in decks[0]
