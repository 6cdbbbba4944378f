import numpy as np
import pytest

from benches import peak

CELLS = """.subckt gm_unit inp inn outp outn
xpair a inp tail vss
+ sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xload outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdegen tail mid vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends gm_unit
* a comment line
.subckt cmfb outp outn vcm cmo
xsense a outp b vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cmfb
.subckt integ1 a b
xunit a b c d gm_unit
xcm c d e f cmfb
xswitch c t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends integ1
"""
TOP = """.subckt ladder_core a b
xi1 a b integ1
xbias n m sky130_fd_pr__pfet_01v8 w=4 l=8
.ends ladder_core
"""


def test_subcircuits_join_continued_lines_and_take_the_last_word():
    found = peak.subcircuits([CELLS, TOP])
    assert found["gm_unit"] == [("xpair", "sky130_fd_pr__nfet_01v8_lvt"), ("xload", "sky130_fd_pr__pfet_01v8"),
                                ("xdegen", "sky130_fd_pr__res_high_po")]
    assert found["integ1"] == [("xunit", "gm_unit"), ("xcm", "cmfb"), ("xswitch", "sky130_fd_pr__nfet_01v8")]
    assert found["ladder_core"] == [("xi1", "integ1"), ("xbias", "sky130_fd_pr__pfet_01v8")]
    assert set(found) == {"gm_unit", "cmfb", "integ1", "ladder_core"}


def test_devices_inside_the_units_and_cmfbs_only():
    found = list(peak.devices(peak.subcircuits([CELLS, TOP])))
    assert found == [("xdut.xcore.xi1.xunit.xpair", "sky130_fd_pr__nfet_01v8_lvt"),
                     ("xdut.xcore.xi1.xunit.xload", "sky130_fd_pr__pfet_01v8"),
                     ("xdut.xcore.xi1.xcm.xsense", "sky130_fd_pr__nfet_01v8")]
    assert peak.probe(*found[0]) == "@m.xdut.xcore.xi1.xunit.xpair.msky130_fd_pr__nfet_01v8_lvt"


def test_an_unknown_part_inside_a_unit_fails():
    with pytest.raises(peak.NetlistError):
        list(peak.devices(peak.subcircuits([CELLS.replace("sky130_fd_pr__pfet_01v8 w=1 l=4", "mystery"), TOP])))


def test_node_figures_of_the_last_periods():
    # 50 mV of offset and 100 mV of swing over the last four periods, 150 mV of swing before them
    stop = peak.PERIODS / peak.FREQUENCY_HZ
    time = np.linspace(0, stop, 16001)
    last = time >= stop - peak.LAST_PERIODS / peak.FREQUENCY_HZ
    amplitude = np.where(last, 0.05, 0.075)
    wave = amplitude * np.sin(2 * np.pi * peak.FREQUENCY_HZ * time + 0.3)
    positive, negative = 1.05 + wave, 1.0 - wave
    found = peak.node_figures(time, {"v2": (positive, negative), "v4": (negative, positive)}, stop)
    assert found["v2_peak_mv"] == pytest.approx(150.0, rel=1e-4, abs=0)
    assert found["v2_over_input"] == pytest.approx(1.5, rel=1e-4, abs=0)
    assert found["v4_peak_mv"] == pytest.approx(150.0, rel=1e-4, abs=0)
    assert found["v2_lowest_v"] == pytest.approx(1.0 - 0.075, rel=1e-6, abs=0)
    assert found["v2_highest_v"] == pytest.approx(1.05 + 0.075, rel=1e-6, abs=0)
