import pytest

from ladder import prototype, trim


def ideal_capacitances():
    return [prototype.TRIM_FIXED + prototype.TRIM_LSB * code for code in range(16)]


def trimmed_edge(rc, k=1.129):
    """An ideal filter whose edge scales as 1/(RC C(code)); the count comes from its test-mode oscillation."""
    capacitances = ideal_capacitances()
    edges = [20e3 / (rc * c) for c in capacitances]
    f_osc = edges[trim.TEST_CODE] / k
    code, predicted = trim.choose(f_osc, k, capacitances)
    return code, edges[code], predicted


@pytest.mark.parametrize("rc, expected_code", [(0.716, 15), (1.363, 1), (1.0, 6)])
def test_code_law(rc, expected_code):
    code, edge, predicted = trimmed_edge(rc)
    assert code == expected_code
    assert edge == pytest.approx(20e3, rel=0.034)
    assert predicted == pytest.approx(edge, rel=1e-9)


def test_a_slower_filter_takes_a_smaller_capacitor():
    assert trimmed_edge(1.2)[0] < trimmed_edge(1.0)[0] < trimmed_edge(0.8)[0]


def test_oscillation_frequency():
    assert trim.oscillation_frequency(904, 1e6) == pytest.approx(16e6 / 904)
    assert trim.oscillation_frequency(18080, 20e6) == pytest.approx(17.699e3, rel=1e-4)


@pytest.mark.parametrize("count", [0, 0xFFFF, 500, 1700, -3])
def test_bad_counts_give_no_code(count):
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(count, 1e6)


def test_garbled_count_fails():
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(904.5, 1e6)
    with pytest.raises(trim.TrimError):
        trim.oscillation_frequency(904, 0)
    with pytest.raises(trim.TrimError):
        trim.choose(17.7e3, 1.129, ideal_capacitances()[:15])


def test_netlisted_array():
    path = trim.ROOT / "spice/cap_c1.spice"
    lowest, highest = trim.array_capacitance(path, 0), trim.array_capacitance(path, 15)
    lsb = prototype.TRIM_LSB * prototype.C1_FARAD
    assert highest - lowest == pytest.approx(15 * lsb, rel=0.01)
    steps = [trim.array_capacitance(path, code + 1) - trim.array_capacitance(path, code) for code in range(15)]
    assert min(steps) > 0
    assert trim.array_capacitance(path, 8) - trim.array_capacitance(path, 7) == pytest.approx(lsb, rel=0.02)


def test_array_reads_the_switch_order(tmp_path):
    # bit 3 driven from t0 and bit 0 from t3: codes 1 and 8 trade places
    text = (trim.ROOT / "spice/cap_c1.spice").read_text()
    swapped = text.replace(" t0 vss vss", " tX vss vss").replace(" t3 vss vss", " t0 vss vss").replace(" tX vss vss", " t3 vss vss")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    plain = trim.ROOT / "spice/cap_c1.spice"
    assert trim.array_capacitance(path, 1) == pytest.approx(trim.array_capacitance(plain, 8))


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt cap_c1 p n t0 t1 t2 t3 vss\n.ends\n")
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(path, 3)
    with pytest.raises(trim.TrimError):
        trim.array_capacitance(trim.ROOT / "spice/cap_c1.spice", 16)
