import json
import math
from pathlib import Path

import numpy as np
import pytest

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


def test_saturated_count_gives_no_code():
    # at this clock 16'hFFFF would read 17.7 kHz, well inside the window
    clock_hz = 0xFFFF * 17.7e3 / 16
    assert trim.oscillation_frequency(0xFFFE, clock_hz) == near(17.7e3 * 0xFFFF / 0xFFFE, 1e-12)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(0xFFFF, clock_hz)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(0x10000, clock_hz * 0x10000 / 0xFFFF)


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
