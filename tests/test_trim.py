import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import common
from ladder import caparray, prototype, trim

CASES = Path(__file__).resolve().parent / "cases"
SMALL_ARRAY = CASES / "spice/cap_c1.spice"
NETLIST = trim.ROOT / "spice/cap_c1.spice"


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def ideal_capacitances():
    return [prototype.TRIM_FIXED + prototype.TRIM_LSB * code for code in range(16)]


def trimmed_edge(rc, k=1.129):
    """An ideal filter whose edge scales as 1/(RC C(code)); the count comes from its test-mode oscillation."""
    capacitances = ideal_capacitances()
    edges = [20e3 / (rc * c) for c in capacitances]
    f_osc = edges[trim.TEST_CODE] / k
    code, predicted = trim.choose(f_osc, k, capacitances, target_hz=20e3)
    return code, edges[code], predicted


# code law

@pytest.mark.parametrize("rc, expected_code", [(0.716, 15), (1.363, 1), (1.0, 6)])
def test_code_law(rc, expected_code):
    code, edge, predicted = trimmed_edge(rc)
    assert code == expected_code
    assert edge == near(20e3, 0.034)
    assert predicted == near(edge, 1e-9)


def test_a_slower_filter_takes_a_smaller_capacitor():
    assert trimmed_edge(1.2)[0] < trimmed_edge(1.0)[0] < trimmed_edge(0.8)[0]


def test_predicted_edges_scale_with_the_test_code_capacitor():
    capacitances = [1e-12 * (1 + 0.1 * code) for code in range(16)]
    edges = trim.predicted_edges(15e3, 1.2, capacitances)
    assert edges[8] == near(18e3, 1e-12)
    assert edges[0] == near(18e3 * 1.8, 1e-12)
    assert edges[15] == near(18e3 * 1.8 / 2.5, 1e-12)
    assert trim.predicted_edges(15e3, 1.2, capacitances, test_code=0)[10] == near(9e3, 1e-12)


@pytest.mark.parametrize("share, expected_code", [(0.4, 6), (0.6, 5), (0.49, 6), (0.51, 5)])
def test_nearest_code_from_either_side(share, expected_code):
    # the target lies between the edges of codes 5 and 6, nearer one or the other in hertz. At 0.49 of
    # the way it is nearer code 5 in period.
    capacitances = [1e-12 * (1 + 0.1 * code) for code in range(16)]
    upper, lower = 1.8 / 1.5, 1.8 / 1.6
    f_osc = 20e3 / (1.2 * (lower + share * (upper - lower)))
    code, predicted = trim.choose(f_osc, 1.2, capacitances, target_hz=20e3)
    assert code == expected_code
    assert predicted == near(1.2 * f_osc * 1.8 / (1.5 + 0.1 * (expected_code == 6)), 1e-12)


def test_choice_clamps_at_the_ends_of_the_range():
    capacitances = ideal_capacitances()
    assert trim.choose(40e3, 1.0, capacitances)[0] == 15
    assert trim.choose(5e3, 1.0, capacitances)[0] == 0


def test_the_target_centres_the_drift_on_the_edge():
    cold, hot = trim.TARGET_HZ * (1 + trim.DRIFT_COLD), trim.TARGET_HZ * (1 + trim.DRIFT_HOT)
    assert cold - prototype.EDGE_HZ == near(prototype.EDGE_HZ - hot, 1e-12)
    # +2.58 % at -40 C and -3.18 % at 85 C: 40 kHz / 1.9940 = 20.0602 kHz
    assert trim.TARGET_HZ == near(20060.18, 1e-6)
    # codes 6 and 7 predict 20.13 and 19.94 kHz: 20 kHz lies nearer code 7, the centred target nearer code 6
    capacitances = [1e-12 * (1 + 0.01 * code) for code in range(16)]
    f_osc = 20.13e3 * 1.06 / (1.2 * 1.08)
    assert trim.predicted_edges(f_osc, 1.2, capacitances)[7] == near(19.94e3, 2e-4)
    assert trim.choose(f_osc, 1.2, capacitances)[0] == 6
    assert trim.choose(f_osc, 1.2, capacitances, target_hz=20e3)[0] == 7


def test_choice_follows_the_target():
    capacitances = ideal_capacitances()
    assert trim.choose(20e3, 1.0, capacitances, target_hz=20e3)[0] == 8
    assert trim.choose(20e3, 1.0, capacitances, target_hz=20e3 * 1.084 / 0.988)[0] == 6


@pytest.mark.parametrize("garble", [
    lambda c: c[:15],
    lambda c: c + [2e-12],
    lambda c: [],
    lambda c: c[:8] + [math.nan] + c[9:],
    lambda c: c[:3] + [-c[3]] + c[4:],
    lambda c: [0.0] + c[1:],
    lambda c: c[:15] + [math.inf],
    lambda c: c[:4] + [c[5], c[4]] + c[6:],
    lambda c: c[:4] + [c[4], c[4]] + c[6:],
    lambda c: [[value] for value in c],
    lambda c: 1.0,
    lambda c: [str(value) for value in c],
])
def test_garbled_capacitances_give_no_code(garble):
    capacitances = garble(ideal_capacitances())
    with pytest.raises(trim.TrimError):
        trim.choose(17.7e3, 1.129, capacitances)
    with pytest.raises(trim.TrimError):
        trim.predicted_edges(17.7e3, 1.129, capacitances)


@pytest.mark.parametrize("f_osc, k", [(math.nan, 1.129), (-17.7e3, 1.129), (0.0, 1.129), (math.inf, 1.129),
                                      (17.7e3, math.nan), (17.7e3, -1.129), (17.7e3, 0.0), ("17.7e3", 1.129),
                                      (17.7e3, True), (17.7e3, None), (17.7e3, 1.129 + 0j)])
def test_garbled_frequency_or_k_gives_no_code(f_osc, k):
    with pytest.raises(trim.TrimError):
        trim.choose(f_osc, k, ideal_capacitances())
    with pytest.raises(trim.TrimError):
        trim.predicted_edges(f_osc, k, ideal_capacitances())


@pytest.mark.parametrize("test_code", [-1, 16, 8.0, True, None])
def test_garbled_test_code_fails(test_code):
    with pytest.raises(trim.TrimError):
        trim.predicted_edges(17.7e3, 1.129, ideal_capacitances(), test_code=test_code)


@pytest.mark.parametrize("target", [math.nan, 0.0, -20e3])
def test_garbled_target_fails(target):
    with pytest.raises(trim.TrimError):
        trim.choose(17.7e3, 1.129, ideal_capacitances(), target_hz=target)


# count

def test_oscillation_frequency():
    assert trim.oscillation_frequency(904, 1e6) == near(16e6 / 904, 1e-12)
    assert trim.oscillation_frequency(18080, 20e6) == near(17.699e3, 1e-4)
    assert trim.oscillation_frequency(452, 1e6, periods=8) == near(8e6 / 452, 1e-12)
    assert trim.oscillation_frequency(np.int64(904), 1e6) == near(16e6 / 904, 1e-12)


def test_smallest_counts_and_windows():
    # a clock of 1106.25 Hz makes a count of 1 read 17.7 kHz
    assert trim.oscillation_frequency(1, 1106.25) == near(17.7e3, 1e-12)
    assert trim.oscillation_frequency(56, 1e6, periods=1) == near(1e6 / 56, 1e-12)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(True, 1106.25)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(56, 1e6, periods=True)


def test_window_edges_are_inside():
    assert trim.oscillation_frequency(1600, 1e6) == near(10e3, 1e-12)
    assert trim.oscillation_frequency(1000, 1.625e6) == near(26e3, 1e-12)


@pytest.mark.parametrize("count, clock_hz", [(1601, 1e6), (615, 1e6), (801, 0.5e6), (3000, 1e6)])
def test_counts_outside_the_window_give_no_code(count, clock_hz):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(count, clock_hz)


def test_saturated_count_at_16_bits_gives_no_code():
    # at this clock 16'hFFFF would read 17.7 kHz, well inside the window
    clock_hz = 0xFFFF * 17.7e3 / 16
    assert trim.oscillation_frequency(0xFFFE, clock_hz, width=16) == near(17.7e3 * 0xFFFF / 0xFFFE, 1e-12)
    with pytest.raises(trim.TrimError, match="timed out"):
        trim.oscillation_frequency(0xFFFF, clock_hz, width=16)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(0x10000, clock_hz * 0x10000 / 0xFFFF, width=16)
    # the same count is a measurement at 18 bits
    assert trim.oscillation_frequency(0xFFFF, clock_hz, width=18) == near(17.7e3, 1e-12)


@pytest.mark.parametrize("band, f_osc", [("20k", 17.7e3), ("5k", 4e3)])
def test_saturated_count_at_18_bits_gives_no_code(band, f_osc):
    # at this clock 262,143 would read f_osc, inside the band's window
    clock_hz = 262143 * f_osc / 16
    assert trim.saturated(18) == 262143
    assert trim.oscillation_frequency(262142, clock_hz, band=band) == near(f_osc * 262143 / 262142, 1e-12)
    with pytest.raises(trim.TrimError, match="timed out"):
        trim.oscillation_frequency(262143, clock_hz, band=band)
    with pytest.raises(trim.TrimError, match="timed out"):
        trim.oscillation_frequency(262143, clock_hz, band=band, width=18)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(262144, clock_hz * 262144 / 262143, band=band)


@pytest.mark.parametrize("count", [0, -3, -904])
def test_empty_counts_give_no_code(count):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(count, 1e6)


@pytest.mark.parametrize("count", [904.0, 904.5, "904", True, None, np.float64(904), [904]])
def test_wrong_count_type_fails(count):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(count, 1e6)


@pytest.mark.parametrize("clock_hz, periods", [(0, 16), (-1e6, 16), (math.nan, 16), (math.inf, 16), ("1e6", 16),
                                               (1e6, 0), (1e6, 16.0), (1e6, -16)])
def test_garbled_clock_or_window_fails(clock_hz, periods):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(904, clock_hz, periods=periods)


# netlisted array

SMALL_FIXED = 1600e-15
SMALL_UNIT = 200e-15
# a unit's branch off: 200 fF in series with its switch's 0.965 fF
SMALL_OFF = 200e-15 * 0.965e-15 / (200e-15 + 0.965e-15)


@pytest.mark.parametrize("code", [0, 1, 6, 8, 15])
def test_small_array_by_hand(code):
    # both sides alike, so the grounded part counts at half a side
    side = SMALL_UNIT * code + SMALL_OFF * (15 - code)
    assert trim.array_capacitance(SMALL_ARRAY, code) == near(SMALL_FIXED + side / 2, 1e-9)


def test_grounded_sides_in_series():
    path = CASES / "cap_uneven.spice"
    assert trim.array_capacitance(path, 1) == near(150e-15, 1e-9)
    p_off = 200e-15 * 0.965e-15 / (200e-15 + 0.965e-15)
    n_off = 600e-15 * 0.965e-15 / (600e-15 + 0.965e-15)
    assert trim.array_capacitance(path, 0) == near(p_off * n_off / (p_off + n_off), 1e-9)
    assert trim.array_capacitance(path, 14) == near(trim.array_capacitance(path, 0), 1e-12)


def test_netlisted_array():
    lowest, highest = trim.array_capacitance(NETLIST, 0), trim.array_capacitance(NETLIST, 15)
    lsb = prototype.TRIM_LSB * prototype.C1_FARAD
    assert highest - lowest == near(15 * lsb, 0.01)
    steps = [trim.array_capacitance(NETLIST, code + 1) - trim.array_capacitance(NETLIST, code) for code in range(15)]
    assert min(steps) > 0
    assert trim.array_capacitance(NETLIST, 8) - trim.array_capacitance(NETLIST, 7) == near(lsb, 0.02)
    # the extraction's wiring across the pair stands in for part of the fixed capacitor
    assert lowest + caparray.WIRING_FARAD[1] == near(prototype.TRIM_FIXED * prototype.C1_FARAD, 0.05)


def test_array_reads_the_switch_order(tmp_path):
    # bit 3 driven from t0 and bit 0 from t3: codes 1 and 8 trade places
    text = NETLIST.read_text()
    swapped = text.replace(" t0 vss vss", " tX vss vss").replace(" t3 vss vss", " t0 vss vss").replace(" tX vss vss", " t3 vss vss")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    assert trim.array_capacitance(path, 1) == near(trim.array_capacitance(NETLIST, 8), 1e-12)
    assert trim.array_capacitance(path, 8) == near(trim.array_capacitance(NETLIST, 1), 1e-12)


def test_capacitance_adds_the_parasitic():
    assert trim.capacitance(8, parasitic=50e-15) == near(trim.array_capacitance(NETLIST, 8) + 50e-15, 1e-12)
    assert trim.capacitance(8, parasitic=0.0) == near(trim.array_capacitance(NETLIST, 8), 1e-12)
    assert trim.capacitance(3, node=2, parasitic=0.0) == near(trim.array_capacitance(trim.ROOT / "spice/cap_c2.spice", 3), 1e-12)


@pytest.mark.parametrize("parasitic", [math.nan, -1e-15, math.inf, "5e-14"])
def test_garbled_parasitic_fails(parasitic):
    with pytest.raises(trim.TrimError):
        trim.capacitance(8, parasitic=parasitic)


@pytest.mark.parametrize("code", [16, -1, 3.0, True, "3", None])
def test_garbled_code_fails(code):
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(NETLIST, code)


@pytest.mark.parametrize("old, new", [
    (" w=9.85 l=9.85\nxs0p", " l=9.85\nxs0p"),
    ("ad=0.5 as=0.5 pd=3 ps=3\nxc0n", "as=0.5 pd=3 ps=3\nxc0n"),
    ("b0p t0 vss vss", "b0p vss vss vss"),
    ("xs0p b0p", "xs0p b9p"),
    ("xc0p p b0p sky130_fd_pr__cap_mim_m3_1 w=9.85", "xc0p p b0p sky130_fd_pr__cap_mim_m3_1 w=-0.15"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = SMALL_ARRAY.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(path, 3)


def test_netlist_lines_that_are_no_array_are_ignored(tmp_path):
    text = SMALL_ARRAY.read_text().replace(".ends", "* xspare p n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
                                           "xbuffer t0 b0p vss inverter\n"
                                           "cstray p n 1p\n.ends")
    path = tmp_path / "commented.spice"
    path.write_text(text)
    assert trim.array_capacitance(path, 6) == near(trim.array_capacitance(SMALL_ARRAY, 6), 1e-12)


def test_array_grounded_on_one_side_adds_nothing(tmp_path):
    text = (CASES / "cap_uneven.spice").read_text()
    lines = [line for line in text.split("\n") if not line.startswith(("xcn", "xsn"))]
    path = tmp_path / "one_side.spice"
    path.write_text("\n".join(lines))
    assert trim.array_capacitance(path, 1) == 0.0


def test_netlist_without_an_array_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt cap_c1 p n t0 t1 t2 t3 vss\n.ends\n")
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(path, 3)
    path.write_text(".subckt cap_c1 p n t0 t1 t2 t3 vss\n"
                    "xcfix p n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
                    "xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3\n.ends\n")
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(path, 3)
    path.write_text(".subckt cap_c1 p n t0 t1 t2 t3 vss\n"
                    "xc0 b1 b0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
                    "xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3\n"
                    "xs1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3\n.ends\n")
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(path, 3)
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(tmp_path / "missing.spice", 3)


def test_calibration_of_the_design(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    found = trim.calibration()
    assert found["k"] > 1
    assert 0 <= found["parasitic_farad"] < 1e-12


# procedure end to end, on the small array with a calibration of round values

@pytest.fixture
def small_procedure(monkeypatch):
    monkeypatch.setattr(trim, "ROOT", CASES)
    monkeypatch.setattr(trim, "CALIBRATION", CASES / "calibration.json")
    return json.loads((CASES / "calibration.json").read_text())


def small_capacitance(code):
    return SMALL_FIXED + (SMALL_UNIT * code + SMALL_OFF * (15 - code)) / 2 + 100e-15


@pytest.mark.parametrize("count, code", [(1000, 7), (820, 12), (1207, 3), (1400, 0), (1600, 0), (700, 15), (616, 15)])
def test_code_from_count(small_procedure, count, code):
    found = trim.code_from_count(count, 1e6)
    f_osc = 16e6 / count
    assert found["code"] == code
    assert found["f_osc_hz"] == near(f_osc, 1e-12)
    assert found["predicted_hz"] == near(1.2 * f_osc * small_capacitance(8) / small_capacitance(code), 1e-9)


def test_code_from_count_known_values(small_procedure):
    # 16 kHz: code 7 predicts 19995 Hz, 5 Hz under the target, code 6 20859 Hz
    found = trim.code_from_count(1000, 1e6)
    assert (found["code"], round(found["predicted_hz"])) == (7, 19995)
    # 19.51 kHz: code 12 predicts 20202 Hz, 202 Hz over, code 13 19532 Hz, 468 Hz under
    found = trim.code_from_count(820, 1e6)
    assert (found["code"], round(found["predicted_hz"])) == (12, 20202)


def test_capacitance_takes_the_parasitic_from_the_calibration(small_procedure):
    assert trim.capacitance(8) == near(small_capacitance(8), 1e-9)
    assert trim.capacitance(0) == near(small_capacitance(0), 1e-9)


def test_calibration_with_only_its_two_values(small_procedure, tmp_path, monkeypatch):
    bare = tmp_path / "calibration.json"
    bare.write_text(json.dumps({"k": 1.2, "parasitic_farad": 1e-13}))
    monkeypatch.setattr(trim, "CALIBRATION", bare)
    assert trim.code_from_count(1000, 1e6)["code"] == 7


def test_procedure_reads_the_clock(small_procedure):
    found = trim.code_from_count(2000, 2e6)
    assert (found["code"], found["f_osc_hz"]) == (7, near(16e3, 1e-12))


def test_procedure_reads_its_calibration(small_procedure, tmp_path, monkeypatch):
    shifted = tmp_path / "calibration.json"
    shifted.write_text(json.dumps(small_procedure | {"k": 1.2 * 1.04}))
    monkeypatch.setattr(trim, "CALIBRATION", shifted)
    assert trim.code_from_count(1000, 1e6)["code"] == 8


@pytest.mark.parametrize("count", [0, 0xFFFF, 2000, 904.0])
def test_procedure_refuses_a_bad_count(small_procedure, count):
    with pytest.raises(trim.TrimError):
        trim.code_from_count(count, 1e6)


@pytest.mark.parametrize("change", [{"k": math.nan}, {"k": -1.2}, {"parasitic_farad": math.nan},
                                    {"parasitic_farad": -1e-13}])
def test_procedure_refuses_a_garbled_calibration(small_procedure, tmp_path, monkeypatch, change):
    garbled = tmp_path / "calibration.json"
    garbled.write_text(json.dumps(small_procedure | change))
    monkeypatch.setattr(trim, "CALIBRATION", garbled)
    with pytest.raises(trim.TrimError):
        trim.code_from_count(1000, 1e6)


def test_procedure_refuses_a_missing_calibration(small_procedure, tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "CALIBRATION", tmp_path / "calibration.json")
    with pytest.raises(trim.TrimError):
        trim.code_from_count(1000, 1e6)
    (tmp_path / "calibration.json").write_text('{"k": 1.2}')
    with pytest.raises(trim.TrimError):
        trim.code_from_count(1000, 1e6)


# bands and the counter's width

IDEAL_K = 1.129


def test_band_targets():
    assert trim.BAND_TARGET_HZ["20k"] == trim.TARGET_HZ
    assert trim.BAND_TARGET_HZ["5k"] == near(20060.18 / 4, 1e-6)


@pytest.mark.parametrize("count, code, predicted_hz", [
    # C(k) in units of Cnom. 16 x 20 MHz / 65,535 = 4882.89 Hz, and K f_osc C(8) = 5975.86 Hz: code 10
    # (C 1.180) predicts 5064.28 Hz, 49 Hz over the 5015.05 Hz target, code 11 (C 1.228) 4866.33 Hz, 149 Hz under
    (65535, 10, 5064.282),
    # 16 x 20 MHz / 80,000 = 4000 Hz, and K f_osc C(8) = 4895.34 Hz: code 6 (C 0.988) predicts 4954.80 Hz,
    # 60 Hz under, code 5 (C 0.940) 5207.81 Hz, 193 Hz over
    (80000, 6, 4954.802),
])
def test_code_in_the_5k_band_at_20_mhz(count, code, predicted_hz):
    found = trim.code_for_count(count, 20e6, IDEAL_K, ideal_capacitances(), band="5k", width=18)
    assert found["code"] == code
    assert found["f_osc_hz"] == near(16 * 20e6 / count, 1e-12)
    assert found["predicted_hz"] == near(predicted_hz, 1e-6)


def test_5k_band_count_in_the_20k_band_gives_no_code():
    # 80,000 at 20 MHz is 4 kHz, far under the 20 kHz band's window
    with pytest.raises(trim.TrimError, match="outside 10 to 26 kHz"):
        trim.code_for_count(80000, 20e6, IDEAL_K, ideal_capacitances(), band="20k")


def test_20k_band_keeps_its_codes():
    # 16 MHz / 1000 = 16 kHz, and K f_osc C(8) = 19581.2 Hz: code 6 predicts 19819.2 Hz against 20060.2 Hz,
    # code 5 20831.3 Hz
    found = trim.code_for_count(1000, 1e6, IDEAL_K, ideal_capacitances())
    assert (found["code"], found["predicted_hz"]) == (6, near(19819.21, 1e-6))
    assert trim.code_for_count(1000, 1e6, IDEAL_K, ideal_capacitances(), band="20k", width=16) == found


@pytest.mark.parametrize("count, clock_hz, band, f_osc", [
    (6400, 1e6, "5k", 2.5e3), (1600, 0.25e6, "5k", 2.5e3), (3200, 1.3e6, "5k", 6.5e3),
    (1600, 1e6, "20k", 10e3), (1000, 1.625e6, "20k", 26e3)])
def test_band_window_edges_are_inside(count, clock_hz, band, f_osc):
    assert trim.oscillation_frequency(count, clock_hz, band=band) == near(f_osc, 1e-12)


@pytest.mark.parametrize("count, clock_hz, band", [
    # 2.4 kHz and 2.4996 kHz in the 5 kHz band, 6.502 kHz above it
    (1600, 0.24e6, "5k"), (6401, 1e6, "5k"), (3199, 1.3e6, "5k"),
    # 9.9 kHz in the 20 kHz band, and 16 kHz in the 5 kHz band
    (1600, 0.99e6, "20k"), (1000, 1e6, "5k")])
def test_counts_outside_the_band_give_no_code(count, clock_hz, band):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.oscillation_frequency(count, clock_hz, band=band)


@pytest.mark.parametrize("band", ["5kHz", "20K", "", None, 5000, 20e3, True])
def test_garbled_band_fails(band):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(1000, 1e6, band=band)
    with pytest.raises(trim.TrimError):
        trim.code_for_count(1000, 1e6, IDEAL_K, ideal_capacitances(), band=band)


@pytest.mark.parametrize("width", [0, -18, 65, 18.0, True, "18", None])
def test_garbled_width_fails(width):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(1000, 1e6, width=width)


def test_width_matches_the_counter():
    text = (trim.ROOT / "rtl/osc_counter.sv").read_text()
    assert "output logic [17:0] count," in text
    assert "parameter int unsigned TIMEOUT = 262143" in text
    assert trim.COUNT_BITS == 18
    assert common.COUNT_BITS == trim.COUNT_BITS


# calibration of each band

def with_band_5k(small_procedure, tmp_path, monkeypatch, band_5k):
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps(small_procedure | {"band_5k": band_5k}))
    monkeypatch.setattr(trim, "CALIBRATION", path)


def test_the_design_has_no_5k_calibration_yet(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(trim.TrimError, match="5 kHz band"):
        trim.calibration("5k")
    with pytest.raises(trim.TrimError, match="5 kHz band"):
        trim.code_from_count(80000, 20e6, band="5k")
    assert trim.calibration("20k") == trim.calibration()


@pytest.mark.parametrize("band_5k", [None, {}, {"k": 1.2}, {"parasitic_farad": 1e-13}, 1.2, "1.2"])
def test_5k_band_without_its_own_calibration_gives_no_code(small_procedure, tmp_path, monkeypatch, band_5k):
    with_band_5k(small_procedure, tmp_path, monkeypatch, band_5k)
    with pytest.raises(trim.TrimError):
        trim.code_from_count(4000, 1e6, band="5k")
    assert trim.code_from_count(1000, 1e6)["code"] == 7


def test_5k_band_reads_its_own_calibration(small_procedure, tmp_path, monkeypatch):
    # 16 MHz / 4000 = 4 kHz is a quarter of the 20 kHz band's 16 kHz, so with the same K and parasitic
    # it gives the same code (7) against a quarter of the target
    with_band_5k(small_procedure, tmp_path, monkeypatch, {"k": 1.2, "parasitic_farad": 1e-13})
    found = trim.code_from_count(4000, 1e6, band="5k")
    assert (found["code"], found["predicted_hz"]) == (7, near(trim.code_from_count(1000, 1e6)["predicted_hz"] / 4, 1e-12))
    # the 5 kHz band's K 4 % higher moves it to code 8, and leaves the 20 kHz band where it was
    with_band_5k(small_procedure, tmp_path, monkeypatch, {"k": 1.2 * 1.04, "parasitic_farad": 1e-13})
    assert trim.code_from_count(4000, 1e6, band="5k")["code"] == 8
    assert trim.code_from_count(1000, 1e6)["code"] == 7


@pytest.mark.parametrize("band_5k", [{"k": math.nan, "parasitic_farad": 1e-13}, {"k": -1.2, "parasitic_farad": 1e-13},
                                     {"k": 1.2, "parasitic_farad": -1e-13}, {"k": "1.2", "parasitic_farad": 1e-13}])
def test_garbled_5k_calibration_gives_no_code(small_procedure, tmp_path, monkeypatch, band_5k):
    with_band_5k(small_procedure, tmp_path, monkeypatch, band_5k)
    with pytest.raises(trim.TrimError):
        trim.code_from_count(4000, 1e6, band="5k")


def test_unreadable_calibration_fails(small_procedure, tmp_path, monkeypatch):
    path = tmp_path / "calibration.json"
    monkeypatch.setattr(trim, "CALIBRATION", path)
    for text in ("{", "[1.2, 1e-13]"):
        path.write_text(text)
        with pytest.raises(trim.TrimError):
            trim.code_from_count(1000, 1e6)


# ratio of the two bands' counts

WINDOW = (3.8, 4.1)


def test_ratio_of_the_bands():
    assert trim.band_ratio(3940, 1000, WINDOW) == near(3.94, 1e-12)
    assert trim.band_ratio(78800, 20000, WINDOW, width=18) == near(3.94, 1e-12)


def test_ratio_with_the_counts_swapped_is_rejected():
    with pytest.raises(trim.RatioError) as rejected:
        trim.band_ratio(1000, 3940, WINDOW)
    assert rejected.value.ratio == near(1000 / 3940, 1e-12)


@pytest.mark.parametrize("count_5k, ratio", [(3800, 3.8), (3801, 3.801), (4099, 4.099), (4100, 4.1)])
def test_ratio_just_inside_the_window(count_5k, ratio):
    assert trim.band_ratio(count_5k, 1000, WINDOW) == near(ratio, 1e-12)


@pytest.mark.parametrize("count_5k, ratio", [(3799, 3.799), (4101, 4.101), (2000, 2.0), (7880, 7.88), (1000, 1.0)])
def test_ratio_just_outside_the_window_is_rejected(count_5k, ratio):
    with pytest.raises(trim.RatioError, match="rejected") as rejected:
        trim.band_ratio(count_5k, 1000, WINDOW)
    assert rejected.value.ratio == near(ratio, 1e-12)


@pytest.mark.parametrize("count_5k, count_20k", [
    (None, 1000), (3940, None), ("3940", 1000), (3940, "1000"), (-3940, 1000), (3940, -1000), (0, 1000),
    (3940, 0), (math.nan, 1000), (3940, math.nan), (3940.0, 1000), (True, 1000),
    # a timed-out count at 18 bits in either place
    (262143, 66500), (3940, 262143)])
def test_ratio_of_garbled_counts_fails(count_5k, count_20k):
    with pytest.raises(trim.TrimError) as failed:
        trim.band_ratio(count_5k, count_20k, WINDOW)
    assert not isinstance(failed.value, trim.RatioError)


def test_ratio_at_16_bits_refuses_its_timeout():
    assert trim.band_ratio(65534, 16700, (3.8, 4.1), width=18) == near(65534 / 16700, 1e-12)
    with pytest.raises(trim.TrimError, match="timed out"):
        trim.band_ratio(65535, 16700, (3.8, 4.1), width=16)


@pytest.mark.parametrize("window", [None, 3.94, (3.8,), (3.8, 4.0, 4.1), (4.1, 3.8), (3.9, 3.9), (math.nan, 4.1),
                                    (3.8, math.inf), ("3.8", 4.1), (-3.8, 4.1), (0.0, 4.1), "ab"])
def test_garbled_ratio_window_fails(window):
    with pytest.raises(trim.TrimError):
        trim.band_ratio(3940, 1000, window)


# command line

def test_command_line(small_procedure, capsys):
    assert trim.main(["1000", "--clock", "1e6"]) == 0
    assert capsys.readouterr().out.split("\n")[0] == "code = 7"
    assert trim.main(["2000", "--clock", "2e6", "--band", "20k", "--width", "18"]) == 0
    assert capsys.readouterr().out.split("\n")[0] == "code = 7"


def test_command_line_refuses_the_5k_band_without_its_calibration(small_procedure, capsys):
    assert trim.main(["80000", "--clock", "20e6", "--band", "5k"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "5 kHz band" in printed.err


def test_command_line_prints_the_ratio(small_procedure, capsys):
    assert trim.main(["1000", "--clock", "1e6", "--count-5k", "3940", "--window", "3.8", "4.1"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["ratio = 3.9400", "code = 7"]
    assert trim.main(["1000", "--clock", "1e6", "--count-5k", "1000", "--window", "3.8", "4.1"]) == 1
    printed = capsys.readouterr()
    assert printed.out == "ratio = 1.0000\n"
    assert "rejected" in printed.err


def test_command_line_refuses_a_timeout(small_procedure, capsys):
    assert trim.main(["65535", "--clock", "65535e3", "--width", "16"]) == 1
    assert "timed out" in capsys.readouterr().err
