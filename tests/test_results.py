import json
import shutil
from pathlib import Path

import pytest

from gila import results
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
FIXTURE = ROOT / "tests/fixtures/signoff"
HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# SPECIFICATION ROWS
def test_rows_carry_statistic_and_limits():
    rows = results.rows(ROOT / "signoff/gila.toml")
    assert rows["hysteresis"].figure == "hyst.hysteresis_mv" and rows["hysteresis"].low == 150
    assert rows["v_lh_sigma"].figure == "hyst.v_lh_mv/sigma" and rows["v_lh_sigma"].samples == 40
    assert rows["v_lh_sigma"].limit == "at most 20 mV"


def test_missing_include_fails(tmp_path):
    config = tmp_path / "gila.toml"
    config.write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    with pytest.raises(GilaError, match="absent.toml, included by"):
        results.rows(config)


# VALUES.CSV
def test_fixture_values_are_read():
    values = results.read_values(FIXTURE / "spec/values.csv")
    found = results.figures(values, results.rows(ROOT / "signoff/gila.toml"))
    assert found[("hyst.hysteresis_mv", "ff temp=125")].value == pytest.approx(554.19)
    assert found[("hyst.v_hl_mv/sigma", "ss temp=-40")].value == pytest.approx(6.521249290411482)
    assert {value.netlist for value in values} == {"extracted"}


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nhysteresis,tt temp=27,1\n", "header"),
    (HEADER + "hysteresis,tt temp=27,607.1,mV\n", "4 fields"),
    (HEADER + "hysteresis,tt temp=27,abc,mV,layout\n", "value 'abc'"),
    (HEADER + "hysteresis,tt temp=27,nan,mV,layout\n", "value 'nan'"),
    (HEADER + "hysteresis,tt temp=27,607.1,mV,drawn\n", "netlist 'drawn'"),
    (HEADER + "hysteresis,tt temp=hot,607.1,mV,layout\n", "temp=hot"),
    (HEADER, "holds no value"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(GilaError, match=message):
        results.read_values(values_file(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(GilaError, match="missing"):
        results.read_values(tmp_path / "values.csv")


def test_unknown_row_fails(tmp_path):
    values = results.read_values(values_file(tmp_path, HEADER + "bogus,tt temp=27,1,mV,layout\n"))
    with pytest.raises(GilaError, match="row bogus"):
        results.figures(values, results.rows(ROOT / "signoff/gila.toml"))


# RUN LOGS
@pytest.mark.parametrize("name, point", [("tt_temp_-40", "tt temp=-40"), ("ss_temp_27.0", "ss temp=27"),
                                         ("tt_temp_27.0_rvcr_10000.0", "tt rvcr=10000 temp=27"), ("tt_temp_27_sample_3", None)])
def test_run_folders_name_their_point(name, point):
    assert results.run_point(name) == point


def test_odd_run_folder_fails():
    with pytest.raises(GilaError, match="point of run folder"):
        results.run_point("tt_temp")


def test_nominal_logs_are_read():
    found = results.logged(FIXTURE, "hyst", ["v_hl_mv", "v_lh_mv"])
    assert found[("v_hl_mv", "tt temp=27")] == pytest.approx(1122.19)
    assert found[("v_lh_mv", "ff temp=-40")] < found[("v_hl_mv", "ff temp=-40")]


def test_run_without_log_or_figure_fails(tmp_path):
    shutil.copytree(FIXTURE, tmp_path / "run")
    with pytest.raises(GilaError, match="measure bogus is missing"):
        results.logged(tmp_path / "run", "hyst", ["bogus"])
    (tmp_path / "run/spec/hyst/tt_temp_27/run.log").unlink()
    with pytest.raises(GilaError, match="no run.log"):
        results.logged(tmp_path / "run", "hyst", ["v_hl_mv"])
    with pytest.raises(GilaError, match="ran no pulse bench"):
        results.logged(tmp_path / "run", "pulse", ["dead_time_ns"])


# REPORT AND COMMIT
def test_report_and_stale_inputs(tmp_path):
    report = results.read_report(FIXTURE)
    assert report["verdict"] == "OPEN"
    (tmp_path / "deck.sp").write_text("* deck\n")
    report = {"inputs": {"deck.sp": results.digest(tmp_path / "deck.sp"), "absent.sp": "0" * 64}}
    assert results.stale(report, tmp_path) == ["absent.sp"]
    (tmp_path / "deck.sp").write_text("* changed\n")
    assert results.stale(report, tmp_path) == ["absent.sp", "deck.sp"]


@pytest.mark.parametrize("text, message", [(None, "missing"), ("{", "not JSON"), ('{"verdict": "OPEN", "inputs": {}}', "key checks")])
def test_bad_report_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(GilaError, match=message):
        results.read_report(tmp_path)


@pytest.fixture
def run_and_point(tmp_path):
    """A run folder without a stamp, and one design point beside it."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "design").mkdir()
    point = tmp_path / "design/gila_schmitt.json"
    point.write_text("{}\n")
    return folder, point


def test_commit_must_be_recorded(tmp_path, run_and_point):
    folder, point = run_and_point
    with pytest.raises(GilaError, match="no commit recorded"):
        results.read_commit(folder, tmp_path)
    (folder / "commit").write_text("garbage\n")
    with pytest.raises(GilaError, match="names no commit"):
        results.read_commit(folder, tmp_path)
    (folder / "commit").write_text("commit 8c106a6\n")
    with pytest.raises(GilaError, match="records no design point"):
        results.read_commit(folder, tmp_path)
    (folder / "commit").write_text(f"commit 8c106a6\ndesign/gila_schmitt.json {results.digest(point)}\n")
    assert results.read_commit(folder, tmp_path) == "commit 8c106a6"


def test_design_point_changed_after_the_run_fails(tmp_path, run_and_point):
    folder, point = run_and_point
    (folder / "commit").write_text(f"commit 8c106a6\ndesign/gila_schmitt.json {results.digest(point)}\n")
    point.write_text('{"changed": 1}\n')
    with pytest.raises(GilaError, match="design/gila_schmitt.json changed after the run"):
        results.read_commit(folder, tmp_path)
    (tmp_path / "design/gila_other.json").write_text("{}\n")
    point.write_text("{}\n")
    with pytest.raises(GilaError, match="design/gila_other.json is not in"):
        results.read_commit(folder, tmp_path)
    (tmp_path / "design/gila_other.json").unlink()
    point.unlink()
    with pytest.raises(GilaError, match="design/gila_schmitt.json, recorded in .*, is missing"):
        results.read_commit(folder, tmp_path)


def test_stamp_names_commit_and_design_points():
    text = results.stamp(ROOT)
    lines = text.splitlines()
    assert lines[0].startswith("commit ")
    assert f"design/gila_schmitt.json {results.digest(ROOT / 'design/gila_schmitt.json')}" in lines


def test_garbled_included_file_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\n")
    config = tmp_path / "gila.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    with pytest.raises(GilaError, match="limits.toml: not TOML"):
        results.rows(config)
    with pytest.raises(GilaError, match="absent.toml is missing"):
        results.rows(tmp_path / "absent.toml")
