"""Known answers for the datasheet's count-error table, read from the trimmed bench's logs."""

import importlib.util
import statistics

import pytest

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "doc/tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


def run(folder, name, predicted, simulated, extra=""):
    (folder / name).mkdir(parents=True)
    (folder / name / "command.log").write_text(f"code = 6\npredicted_khz = {predicted}\n{extra}f1db_khz = {simulated}\n")


def test_signed_error_by_corner(tmp_path):
    # 20.2 predicted against 20.0 simulated is +1 %; 19.8 against 20.0 is -1 %
    run(tmp_path, "tt", 20.2, 20.0)
    run(tmp_path, "tt_sample_1", 19.8, 20.0)
    run(tmp_path, "tt_sample_2", 20.0, 20.0)
    run(tmp_path, "ss_cold", 20.0, 20.5)
    run(tmp_path, "ss_cold_sample_1", 20.5, 20.0)
    found = tables.count_errors(tmp_path)
    assert found["tt"][0] == pytest.approx(1.0, rel=1e-9)
    assert sorted(found["tt"][1]) == pytest.approx([-1.0, 0.0], rel=1e-9, abs=1e-12)
    assert found["ss_cold"][0] == pytest.approx(-100 * 0.5 / 20.5, rel=1e-9)
    assert found["ss_cold"][1] == pytest.approx([2.5], rel=1e-9)


def test_table_gives_mean_and_sigma(tmp_path):
    run(tmp_path, "tt", 20.0, 20.0)
    for k, predicted in enumerate([20.2, 19.8, 20.1], 1):
        run(tmp_path, f"tt_sample_{k}", predicted, 20.0)
    text = tables.count_error_table(tmp_path)
    assert "     - +0.167\n" in text                      # mean of +1, -1 and +0.5 %
    assert f"     - {statistics.stdev([1.0, -1.0, 0.5]):.3f}\n" in text
    assert "     - -1.000 to +1.000\n" in text


@pytest.mark.parametrize("log", ["code = 6\n", "predicted_khz = 20.0\nf1db_khz = none\n",
                                 "predicted_khz = 20.0\nf1db_khz = 0\n"])
def test_garbled_log_fails(tmp_path, log):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text(log)
    with pytest.raises(SystemExit):
        tables.count_errors(tmp_path)


def test_empty_folder_or_too_few_samples_fail(tmp_path):
    with pytest.raises(SystemExit):
        tables.count_errors(tmp_path)
    run(tmp_path, "tt", 20.0, 20.0)
    run(tmp_path, "tt_sample_1", 20.0, 20.0)
    with pytest.raises(SystemExit):
        tables.count_error_table(tmp_path)


def test_model_table_from_the_logs(tmp_path, monkeypatch):
    names = {name for _, group, _ in tables.MODEL_FIGURES for name in group}
    for k, corner in enumerate(tables.CORNERS):
        (tmp_path / corner).mkdir()
        values = {name: 1.5 + k for name in names} | {"code": 6 + k, "f1db_khz": 19.8897 + k}
        (tmp_path / corner / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    written = {}
    monkeypatch.setattr(tables, "run_name", lambda folder: "the run")
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    tables.model_table(tmp_path)
    text = (tmp_path / "doc/model_figures.rst").read_text()
    assert "   * - code\n     - 6\n     - 7\n     - 8\n" in text
    assert "     - 19.89, 1.5\n" in text and "     - 21.89, 3.5\n" in text


@pytest.mark.parametrize("log", ["code = 6\n", "code = six\n"])
def test_model_table_refuses_a_missing_or_garbled_figure(tmp_path, monkeypatch, log):
    for corner in tables.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(log)
    monkeypatch.setattr(tables, "run_name", lambda folder: "the run")
    with pytest.raises(SystemExit):
        tables.model_table(tmp_path)
