"""Known answers for the capacitance across the integrators' outputs, with ideal networks in place of the cells."""

import pytest

from ladder import wiring

PORTS = "inp inn outp outn t0 t1 t2 t3 cmo pgate nbias ncas pcas vcm vdd vss"
# a reference with no kit devices, so the deck needs no models
BIAS = """.subckt bias nbias ncas pcas vcm vdd vss
vn nbias vss 0.5
vc ncas vss 0.8
vp pcas vss 1.0
rvcm vdd vcm 1meg
rvss vcm vss 1.4meg
.ends bias
"""
HEADER = ".param vdd=1.8"


def network(name, across="1p", side="2p", switched="0.8p", loss="1g"):
    """across between the outputs, side from each to vss, and switched from each to vss while t3 is high."""
    return f""".subckt {name} {PORTS}
ca outp outn {across}
cp outp vss {side}
cn outn vss {side}
sp outp bp t3 vss onoff
sn outn bn t3 vss onoff
cbp bp vss {switched}
cbn bn vss {switched}
rp outp inp {loss}
rn outn inn {loss}
rcmo cmo vss 1k
.model onoff sw vt=0.9 vh=0.1 ron=1 roff=1e15
.ends {name}
"""


def test_across_and_half_of_each_side(tmp_path):
    netlist = BIAS + network("first") + network("second", across="2p", side="4p")
    found = wiring.measure(tmp_path, netlist, {"one": "first", "two": "second"}, HEADER)
    assert found["one"][0] == pytest.approx(2e-12, rel=1e-4)
    assert found["one"][8] == pytest.approx(2.4e-12, rel=1e-4)
    assert found["one"][15] == pytest.approx(2.4e-12, rel=1e-4)
    assert found["two"][0] == pytest.approx(4e-12, rel=1e-4)


def test_loss_leaves_the_capacitance(tmp_path):
    # 1 Mohm from each output to vcm is 8 times the 2 pF's reactance at 20 kHz
    found = wiring.measure(tmp_path, BIAS + network("lossy", loss="1meg"), {"one": "lossy"}, HEADER, codes=(0,))
    assert found["one"][0] == pytest.approx(2e-12, rel=1e-4)


def test_missing_subcircuit(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.measure(tmp_path, BIAS, {"one": "absent"}, HEADER)


def test_inputs_held_and_loop_closed():
    assert [wiring.net(port, "one") for port in PORTS.split()] == [
        "common", "common", "one_outp", "one_outn", "t0", "t1", "t2", "t3", "one_cmo", "one_cmo", "nbias", "ncas",
        "pcas", "vcm", "vdd", "0"]


def test_extracted_capacitors():
    text = """.subckt cell outp outn vss
C0 outp outn 3e-15
C1 outn outp 1f
C2 outp vss 10f
C3 vss outn 0.02p
C4 outp cmo 5e-15
C5 cmo vss 7f
X0 outp outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
"""
    found = wiring.extracted_wiring(text, "cell")
    assert found == pytest.approx({"across": 4e-15, "outp_vss": 10e-15, "outn_vss": 20e-15, "outp": 15e-15, "outn": 20e-15})


@pytest.mark.parametrize("word, value", [("1.5e-15", 1.5e-15), ("2f", 2e-15), ("0.3p", 0.3e-12), ("1meg", 1e6), ("7", 7.0)])
def test_spice_numbers(word, value):
    assert wiring.spice_number(word) == pytest.approx(value)


def test_garbled_number():
    with pytest.raises(wiring.WiringError):
        wiring.spice_number("1x")
