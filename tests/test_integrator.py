"""Known answers for the integrator bench's measurements, with ideal integrators in place of integ2."""

import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches/integrator.sp"
GM, FARAD = 630e-9, 5e-12
OMEGA = 2 * math.pi * 20e3
DRIVE = "vdrivep v2p 0 dc 0 ac 0.5\nvdriven v2n 0 dc 0 ac 0.5 180"


def measure(folder, outputs, drive=DRIVE):
    control = re.search(r"(?ms)^\.control.*?^\.endc", DECK.read_text())[0]
    deck = folder / "known.sp"
    deck.write_text(f"* known answer\n{drive}\n{outputs}\n{control}\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder).stdout
    found = dict(re.findall(r"^(phase_error_deg|gain_at_20k)\s*=\s*(\S+)", text, re.M))
    if len(found) != 2:
        raise RuntimeError(f"no phase_error_deg or gain_at_20k in:\n{text}")
    return float(found["phase_error_deg"]), float(found["gain_at_20k"])


def integrator(sign=1, lead_deg=0.0, lag_deg=0.0, farad=FARAD):
    """gm into two capacitors, a conductance beside each for lead, and an RC after each for lag."""
    ohms = 1 / (OMEGA * farad * math.tan(math.radians(lead_deg))) if lead_deg else 1e18
    lag = math.tan(math.radians(lag_deg)) / OMEGA
    return "\n".join([f"g1 0 x v2p v2n {sign * GM}", f"g2 y 0 v2p v2n {sign * GM}", f"cx x 0 {farad}", f"cy y 0 {farad}",
                      f"rx x 0 {ohms}", f"ry y 0 {ohms}", "ex xb 0 x 0 1", "ey yb 0 y 0 1",
                      "rp xb v3p 1k", "rn yb v3n 1k", f"cp v3p 0 {lag / 1e3 or 1e-24}", f"cn v3n 0 {lag / 1e3 or 1e-24}"])


def test_lead(tmp_path):
    assert measure(tmp_path, integrator(lead_deg=0.2))[0] == pytest.approx(0.2, abs=0.002)


def test_lag(tmp_path):
    assert measure(tmp_path, integrator(lag_deg=0.1))[0] == pytest.approx(-0.1, abs=0.002)


def test_inverted_integrator_is_half_a_turn_off(tmp_path):
    assert abs(measure(tmp_path, integrator(sign=-1))[0]) == pytest.approx(180, abs=0.01)


def test_gain_is_differential_gm_over_omega_c(tmp_path):
    # each side carries gm into its own capacitor, so the differential gain is 2 gm / (omega C)
    assert measure(tmp_path, integrator())[1] == pytest.approx(2 * GM / (OMEGA * FARAD), rel=1e-3)
    assert measure(tmp_path, integrator(farad=2 * FARAD))[1] == pytest.approx(GM / (OMEGA * FARAD), rel=1e-3)


@pytest.mark.parametrize("node", ["v3n", "v3p"])
def test_missing_output_fails(tmp_path, node):
    with pytest.raises(RuntimeError):
        measure(tmp_path, integrator().replace(node, "elsewhere"))


def test_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        measure(tmp_path, integrator(), drive=DRIVE.split("\n")[0])
