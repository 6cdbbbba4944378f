import json
import shutil

import numpy as np
import pytest

from benches import calibrate, common
from ladder import spice, trim

NETLIST = """* the cells
.subckt integ2 v2p v2n outp outn vdd vss
x0 outp v2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
c0 outp vss 1.5f
.ends integ2
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    for level in common.LEVELS:
        (tmp_path / level).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(common.ROOT / level, tmp_path / level)
    (tmp_path / "ladder").mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(common, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    (tmp_path / "ladder/calibration.json").write_text(json.dumps({"netlist_sha256": common.netlist_fingerprint()}))
    return netlist


def test_calibration_of_this_netlist_passes(project):
    common.check_calibration()


def test_comments_and_spacing_do_not_matter(project):
    project.write_text(NETLIST.replace("* the cells", "* extracted on another day").replace(" w=2.5", "   w=2.5"))
    common.check_calibration()


@pytest.mark.parametrize("change", [("w=2.5", "w=2.4"), ("1.5f", "15f"), ("outp v2p", "v2p outp")])
def test_stale_calibration_fails(project, change):
    project.write_text(NETLIST.replace(*change))
    with pytest.raises(spice.SimulationError):
        common.check_calibration()


def test_changed_level_fails(project):
    level = common.ROOT / common.LEVELS[-1]
    level.write_text(level.read_text().replace("w=0.35 l=560", "w=0.35 l=561", 1))
    with pytest.raises(spice.SimulationError):
        common.check_calibration()


def test_missing_netlist_fails(project, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SimulationError):
        common.check_calibration()


def extraction(cell, body="x0 outp v2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2\nc0 outp vss 1.5f\n"):
    return f".subckt {cell} v2p v2n outp outn vdd vss\n{body}.ends {cell}\n"


EXTRACTED = "".join(extraction(cell) for cell in ("integ1", "integ2", "integ3"))


@pytest.mark.parametrize("cell", ["integ1", "integ2", "integ3"])
@pytest.mark.parametrize("body", ["xfrom2 a b c d gm_unit\nc0 a 0 1f\n", "x0 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                                  "xcap a b t0 t1 t2 t3 vss cap_c{node}\nc0 a 0 1f\n"])
def test_every_integrator_must_be_extracted(cell, body):
    common.extracted_integrators(EXTRACTED)
    text = EXTRACTED.replace(extraction(cell), extraction(cell, body.format(node=cell[-1])))
    with pytest.raises(spice.SimulationError):
        common.extracted_integrators(text)


@pytest.mark.parametrize("cell", ["integ1", "integ2", "integ3"])
def test_a_missing_integrator_fails(cell):
    with pytest.raises(spice.SimulationError):
        common.extracted_integrators(EXTRACTED.replace(extraction(cell), ""))


# the fit of K and the fixed node capacitance

PARASITICS = np.linspace(-0.2e-12, 1.0e-12, 1201)


def edges_of(k, parasitic, f_osc=16e3, codes=calibrate.CODES):
    capacitances = [trim.array_capacitance(trim.ROOT / "spice/cap_c1.spice", code) + parasitic for code in range(16)]
    return {code: k * f_osc * capacitances[trim.TEST_CODE] / capacitances[code] for code in codes}


@pytest.mark.parametrize("k, step", [(1.15, 268), (1.08, 150), (1.21, 420)])
def test_fit_recovers_k_and_the_parasitic(k, step):
    parasitic = PARASITICS[step]
    found_k, found_parasitic, error = calibrate.fit(16e3, edges_of(k, parasitic))
    assert found_k == pytest.approx(k, rel=1e-9, abs=0)
    assert found_parasitic == parasitic
    assert error < 1e-9


def test_fit_keeps_the_least_worst_error():
    # one edge 1 % high: K is fitted to all five, and the worst error stays near the planted one
    edges = edges_of(1.15, PARASITICS[268])
    edges[15] *= 1.01
    k, parasitic, error = calibrate.fit(16e3, edges)
    assert 0.002 < error < 0.01
    assert 1.14 < k < 1.16
    capacitances = np.array([trim.array_capacitance(trim.ROOT / "spice/cap_c1.spice", code) for code in range(16)]) + parasitic
    errors = [abs(k * 16e3 * capacitances[trim.TEST_CODE] / capacitances[code] / edge - 1) for code, edge in edges.items()]
    assert max(errors) == pytest.approx(error, rel=1e-9, abs=0)
    for other in (parasitic - 1e-15, parasitic + 1e-15):
        shape = np.array([16e3 * (capacitances[trim.TEST_CODE] - parasitic + other)
                          / (capacitances[code] - parasitic + other) for code in edges])
        simulated = np.array(list(edges.values()))
        best = np.sum(shape * simulated) / np.sum(shape * shape)
        assert np.max(np.abs(best * shape / simulated - 1)) >= error
