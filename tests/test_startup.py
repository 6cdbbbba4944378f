import math

import numpy as np
import pytest

from benches import startup_post

TIME = np.arange(4001) * 0.1e-6
VDD = 1.8
CURRENT = 7.3e-6
VCM = 1.05


def ramp(end_s=100e-6):
    return VDD * np.minimum(TIME / end_s, 1.0)


def step(at_s, before, after):
    return np.where(TIME < at_s, before, after)


def start(current=None, vcm=None, modes=None, supply=None):
    """A start that has settled before the end of the ramp, with the given traces in place."""
    vcm = step(90e-6, 0.0, VCM) if vcm is None else vcm
    modes = {"v4": vcm, "v2": vcm, "v3": vcm} | (modes or {})
    return (TIME, ramp() if supply is None else supply, step(90e-6, 0.0, CURRENT) if current is None else current,
            vcm, modes)


def ready(*traces):
    results, misses = startup_post.judge(*traces)
    assert misses == []
    return results["ready_us"]


def test_ready_after_the_last_signal_settles():
    late_mode = {"v3": step(130e-6, VCM - 0.05, VCM)}
    late_current = step(130e-6, 0.5 * CURRENT, CURRENT)
    # the ramp ends where the supply comes within 0.1 % of its final value, which on this grid puts every edge within a sample or two
    assert ready(*start(current=step(120e-6, 0.0, CURRENT), modes=late_mode)) == pytest.approx(30, abs=0.25)
    assert ready(*start(current=late_current, modes={"v3": step(120e-6, VCM - 0.05, VCM)})) == pytest.approx(30, abs=0.25)


def test_ready_is_timed_from_the_end_of_the_ramp():
    traces = start(current=step(130e-6, 0.0, CURRENT), supply=ramp(50e-6))
    assert ready(*traces) == pytest.approx(80, abs=0.25)


def test_current_band_is_two_percent():
    current = np.where(TIME < 100e-6, 0.0, CURRENT * (1 - np.exp(-(TIME - 100e-6) / 5e-6)))
    assert ready(*start(current=current)) == pytest.approx(5 * math.log(50), abs=0.25)


def test_voltage_band_is_five_millivolts():
    vcm = np.where(TIME < 100e-6, 0.0, VCM - 0.1 * np.exp(-(TIME - 100e-6) / 10e-6))
    assert ready(*start(vcm=vcm)) == pytest.approx(10 * math.log(20), abs=0.25)


def test_settled_before_the_end_of_the_ramp_is_ready_at_once():
    results, misses = startup_post.judge(*start(current=step(60e-6, 0.0, CURRENT), vcm=step(60e-6, 0.0, VCM)))
    assert misses == [] and results["ready_us"] == 0.0
    assert results["final_current_ua"] == pytest.approx(7.3, rel=1e-9)
    assert results["final_vcm"] == pytest.approx(VCM, rel=1e-9)


def test_a_bias_that_never_starts_is_not_ready():
    flat = np.full_like(TIME, 0.05)
    results, misses = startup_post.judge(*start(current=np.full_like(TIME, 1e-9), vcm=flat))
    assert results["ready_us"] == pytest.approx(300, abs=0.25)
    assert any("supply current" in miss for miss in misses)
    assert any(miss.startswith("vcm") for miss in misses)


@pytest.mark.parametrize("final, fails", [(3.0e-6, True), (3.8e-6, False), (14.0e-6, False), (15.0e-6, True)])
def test_current_window(final, fails):
    results, misses = startup_post.judge(*start(current=step(90e-6, 0.0, final)))
    assert bool(misses) == fails
    assert (results["ready_us"] > 100) == fails


@pytest.mark.parametrize("final, fails", [(0.90, True), (0.95, False), (1.18, False), (1.25, True)])
def test_vcm_window(final, fails):
    results, misses = startup_post.judge(*start(vcm=step(90e-6, 0.0, final)))
    assert bool(misses) == fails
    assert (results["ready_us"] > 100) == fails


def test_output_common_mode_must_follow_vcm():
    results, misses = startup_post.judge(*start(modes={"v2": step(90e-6, 0.0, VCM - 0.02)}))
    assert misses == ["the v2 common mode ends -20 mV from vcm"]
    assert results["ready_us"] > 100
    assert ready(*start(modes={"v4": step(90e-6, 0.0, VCM + 0.008)})) == 0.0


def test_worst_offset_in_either_order():
    first = {"v4": step(90e-6, 0.0, VCM + 0.003), "v3": step(90e-6, 0.0, VCM - 0.006)}
    second = {"v4": step(90e-6, 0.0, VCM - 0.006), "v3": step(90e-6, 0.0, VCM + 0.003)}
    for modes in (first, second):
        results, _ = startup_post.judge(*start(modes=modes))
        assert results["common_mode_offset_mv"] == pytest.approx(-6.0, abs=1e-6)


def write(path, traces):
    time, supply, current, vcm, modes = traces
    columns = [supply, current, vcm, modes["v4"], modes["v2"], modes["v3"]]
    lines = [" ".join(f"{time[k]:.10e} {column[k]:.10e}" for column in columns) for k in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def run_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = startup_post.main()
    return code, capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup.txt", start(current=step(120e-6, 0.0, CURRENT)))
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert float(figures["ready_us"]) == pytest.approx(20, abs=0.25)
    assert float(figures["final_current_ua"]) == pytest.approx(7.3, rel=1e-3)


def test_missing_input_fails(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0 and "ready_us" not in out


@pytest.mark.parametrize("damage", ["columns", "text", "nan", "reversed", "short", "flat supply", "empty"])
def test_garbled_input_fails(tmp_path, monkeypatch, capsys, damage):
    path = tmp_path / "startup.txt"
    traces = start()
    if damage == "flat supply":
        traces = start(supply=np.full_like(TIME, VDD))
    write(path, traces)
    lines = path.read_text().split("\n")
    if damage == "columns":
        lines[10] = " ".join(lines[10].split()[:-2])
    elif damage == "text":
        lines[10] = lines[10].replace(lines[10].split()[3], "garbage")
    elif damage == "nan":
        lines[3000] = lines[3000].replace(lines[3000].split()[5], "nan")
    elif damage == "reversed":
        lines[2000], lines[2001] = lines[2001], lines[2000]
    elif damage == "short":
        lines = lines[:2500] + [""]
    elif damage == "empty":
        lines = [""]
    path.write_text("\n".join(lines))
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0 and "ready_us" not in out


@pytest.mark.parametrize("offset_mv, fails", [(9.0, False), (-9.0, False), (12.0, True), (-12.0, True)])
def test_common_mode_limit_is_ten_millivolts(offset_mv, fails):
    results, misses = startup_post.judge(*start(modes={"v3": step(90e-6, 0.0, VCM + offset_mv * 1e-3)}))
    assert bool(misses) == fails
    assert results["common_mode_offset_mv"] == pytest.approx(offset_mv, abs=1e-6)


@pytest.mark.parametrize("current", [0.5 * 7.3e-6, 2.0 * 7.3e-6])
def test_current_window_holds_its_ends(current):
    assert ready(*start(current=step(90e-6, 0.0, current))) == 0.0


@pytest.mark.parametrize("final", [0.93, 1.19])
def test_vcm_window_holds_its_ends(final):
    level = step(90e-6, 0.0, final)
    assert ready(*start(vcm=level, modes={"v4": level, "v2": level, "v3": level})) == 0.0


def test_supply_that_starts_below_half_is_a_ramp():
    supply = np.minimum(0.5 + (VDD - 0.5) * TIME / 100e-6, VDD)
    assert ready(*start(supply=supply)) == 0.0
    with pytest.raises(startup_post.StartupError):
        startup_post.judge(*start(supply=np.minimum(1.0 + (VDD - 1.0) * TIME / 100e-6, VDD)))


def test_dead_supply_fails():
    with pytest.raises(startup_post.StartupError):
        startup_post.judge(*start(supply=np.zeros_like(TIME)))


def test_record_must_run_two_hundred_microseconds_past_the_ramp():
    traces = start()
    stop = np.searchsorted(TIME, 100e-6 + 199e-6)
    short = (TIME[:stop], traces[1][:stop], traces[2][:stop], traces[3][:stop],
             {name: trace[:stop] for name, trace in traces[4].items()})
    with pytest.raises(startup_post.StartupError):
        startup_post.judge(*short)
    stop = np.searchsorted(TIME, 100e-6 + 201e-6)
    assert ready(TIME[:stop], traces[1][:stop], traces[2][:stop], traces[3][:stop],
                 {name: trace[:stop] for name, trace in traces[4].items()}) == 0.0


def test_one_short_trace_fails():
    traces = start()
    traces[4]["v2"] = traces[4]["v2"][:-1]
    with pytest.raises(startup_post.StartupError):
        startup_post.judge(*traces)


def test_settled_after():
    time = np.arange(6.0)
    assert startup_post.settled_after(time, np.array([0.0, 5.0, 9.8, 10.2, 10.0, 10.0]), 0.5) == 2.0
    assert startup_post.settled_after(time, np.array([10.2, 5.0, 9.8, 10.2, 10.0, 10.0]), 0.5) == 2.0
    assert startup_post.settled_after(time, np.array([9.8, 10.2, 9.9, 10.1, 10.0, 10.0]), 0.5) == 0.0
    assert startup_post.settled_after(time, np.array([9.8, 10.2, 9.9, 10.1, 11.0, 10.0]), 0.5) == 5.0
