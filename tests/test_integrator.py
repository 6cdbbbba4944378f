"""Known answers for the integrator benches' measurements, with ideal integrators in place of the drawn cells."""

import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
GM, FARAD = 630e-9, 5e-12
OMEGA = 2 * math.pi * 20e3
# each deck's nets: the driven unit's own inp and inn, then the integrator's outputs
DECKS = {
    "integrator.sp": ("v2p", "v2n", "v3p", "v3n"),
    "integ1.sp": ("v3n", "v3p", "v2p", "v2n"),
    "integ3.sp": ("v3p", "v3n", "v4p", "v4n"),
}


def drive(deck):
    inp, inn = DECKS[deck][:2]
    return f"vdrivep {inp} 0 dc 0 ac 0.5\nvdriven {inn} 0 dc 0 ac 0.5 180"


def measure(folder, deck, outputs, drive_lines=None):
    control = re.search(r"(?ms)^\.control.*?^\.endc", (BENCHES / deck).read_text())[0]
    path = folder / "known.sp"
    path.write_text(f"* known answer\n{drive(deck) if drive_lines is None else drive_lines}\n{outputs}\n{control}\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder).stdout
    found = dict(re.findall(r"^(phase_error_deg|gain_at_20k)\s*=\s*(\S+)", text, re.M))
    if len(found) != 2:
        raise RuntimeError(f"no phase_error_deg or gain_at_20k in:\n{text}")
    return float(found["phase_error_deg"]), float(found["gain_at_20k"])


def integrator(deck, sign=1, lead_deg=0.0, lag_deg=0.0, farad=FARAD):
    """gm into two capacitors, a conductance beside each for lead, and an RC after each for lag."""
    inp, inn, outp, outn = DECKS[deck]
    ohms = 1 / (OMEGA * farad * math.tan(math.radians(lead_deg))) if lead_deg else 1e18
    lag = math.tan(math.radians(lag_deg)) / OMEGA
    return "\n".join([f"g1 0 x {inp} {inn} {sign * GM}", f"g2 y 0 {inp} {inn} {sign * GM}", f"cx x 0 {farad}",
                      f"cy y 0 {farad}", f"rx x 0 {ohms}", f"ry y 0 {ohms}", "ex xb 0 x 0 1", "ey yb 0 y 0 1",
                      f"rp xb {outp} 1k", f"rn yb {outn} 1k", f"cp {outp} 0 {lag / 1e3 or 1e-24}",
                      f"cn {outn} 0 {lag / 1e3 or 1e-24}"])


@pytest.fixture(params=sorted(DECKS))
def deck(request):
    return request.param


def test_lead(tmp_path, deck):
    assert measure(tmp_path, deck, integrator(deck, lead_deg=0.2))[0] == pytest.approx(0.2, abs=0.002)


def test_lag(tmp_path, deck):
    assert measure(tmp_path, deck, integrator(deck, lag_deg=0.1))[0] == pytest.approx(-0.1, abs=0.002)


def test_inverted_integrator_is_half_a_turn_off(tmp_path, deck):
    assert abs(measure(tmp_path, deck, integrator(deck, sign=-1))[0]) == pytest.approx(180, abs=0.01)


def test_gain_is_differential_gm_over_omega_c(tmp_path, deck):
    # each side carries gm into its own capacitor, so the differential gain is 2 gm / (omega C)
    assert measure(tmp_path, deck, integrator(deck))[1] == pytest.approx(2 * GM / (OMEGA * FARAD), rel=1e-3)
    assert measure(tmp_path, deck, integrator(deck, farad=2 * FARAD))[1] == pytest.approx(GM / (OMEGA * FARAD), rel=1e-3)


def test_crossed_feedback_unit_reads_from_its_own_input(tmp_path):
    # integ1's V3 unit is wired v3n v3p, so an integrator of v3p - v3n reads half a turn off
    crossed = integrator("integ1.sp").replace("v3n v3p", "v3p v3n")
    assert abs(measure(tmp_path, "integ1.sp", crossed)[0]) == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("side", [2, 3])
def test_missing_output_fails(tmp_path, deck, side):
    with pytest.raises(RuntimeError):
        measure(tmp_path, deck, integrator(deck).replace(f" {DECKS[deck][side]} ", " elsewhere "))


def test_missing_input_fails(tmp_path, deck):
    with pytest.raises(RuntimeError):
        measure(tmp_path, deck, integrator(deck), drive_lines=drive(deck).split("\n")[0])
