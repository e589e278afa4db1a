import json
import os
import shutil
from pathlib import Path

import pytest

from gila import cells, results, tables
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
FIXTURE = ROOT / "tests/fixtures/signoff"
CONFIG = ROOT / "signoff/gila.toml"


@pytest.fixture
def run():
    rows = results.rows(CONFIG)
    measured = results.figures(results.read_values(FIXTURE / "spec/values.csv"), rows)
    return rows, measured, results.read_report(FIXTURE)


def point(**figures):
    return {"predictions": {"ff temp=125": figures}}


# GENERATED BLOCK
def test_block_names_run_netlist_and_bench(run):
    rows, measured, report = run
    cell = cells.get("gila_schmitt")
    text = tables.block(cell, rows, measured, report, "commit 8c106a6", point(**{"hyst.hysteresis_mv": 609.6}), "signoff/gila.toml")
    assert "at commit 8c106a6 (verdict OPEN)" in text and "extracted netlist" in text and "`benches/hyst.sp`" in text
    assert "| hysteresis | ff temp=125 | 554.2 mV | at least 150 mV | 609.6 | +10.0% |" in text
    assert "| v_hl_sigma | ss temp=-40 | 6.521 mV | at most 20 mV |  |  |" in text
    assert "| Area | 17.28 um2 |" in text
    assert "| schmitt_feedback_short | pass |" in text
    assert text.startswith(tables.BEGIN) and text.endswith(tables.END)


@pytest.mark.parametrize("guess, error", [(498.8, "-10.0%"), (609.6, "+10.0%")])
def test_error_sign_follows_the_prediction(run, guess, error):
    rows, measured, report = run
    text = tables.block(cells.get("gila_schmitt"), rows, measured, report, "commit x", point(**{"hyst.hysteresis_mv": guess}), "c")
    assert f"| hysteresis | ff temp=125 | 554.2 mV | at least 150 mV | {guess:.4g} | {error} |" in text


def test_missing_figure_fails(run):
    rows, measured, report = run
    without = {key: value for key, value in measured.items() if key[0] != "hyst.v_lh_mv/sigma"}
    with pytest.raises(GilaError, match="signoff measured no hyst.v_lh_mv/sigma"):
        tables.block(cells.get("gila_schmitt"), rows, without, report, "commit x", point(), "c")


def test_row_that_signoff_did_not_measure_stands_with_its_reason(run):
    rows, measured, report = run
    report = json.loads(json.dumps(report))
    without = {key: value for key, value in measured.items() if key[0] != "hyst.hysteresis_mv"}
    report["checks"]["spec"]["items"].append({"name": "hysteresis", "status": "fail", "text": "there is no [[bench]] named hyst yet",
                                              "pending": "not built"})
    text = tables.block(cells.get("gila_schmitt"), rows, without, report, "commit x", point(), "c")
    assert "| hysteresis | | not measured: there is no [[bench]] named hyst yet | at least 150 mV | | |" in text

    # A passing item or a note about another row is no reason
    report["checks"]["spec"]["items"][-1]["status"] = "pass"
    report["checks"]["spec"]["notes"] = ["stretch row hysteresis_wide, not measured: no bench"]
    with pytest.raises(GilaError, match="signoff measured no hyst.hysteresis_mv"):
        tables.block(cells.get("gila_schmitt"), rows, without, report, "commit x", point(), "c")


def test_missing_layout_figure_fails(run):
    rows, measured, report = run
    report = json.loads(json.dumps(report))
    del report["figures"]["gila_schmitt.area_um2"]
    with pytest.raises(GilaError, match="no gila_schmitt.area_um2"):
        tables.block(cells.get("gila_schmitt"), rows, measured, report, "commit x", point(), "c")


def test_block_replaces_only_its_lines():
    text = f"# Doc\n\nbefore\n\n{tables.BEGIN}\nold\n{tables.END}\n\nafter\n"
    assert tables.replace(text, f"{tables.BEGIN}\nnew\n{tables.END}", "doc.md") == \
        f"# Doc\n\nbefore\n\n{tables.BEGIN}\nnew\n{tables.END}\n\nafter\n"
    for broken in ("# Doc\n", text + text):
        with pytest.raises(GilaError, match="exactly one block"):
            tables.replace(broken, "x", "doc.md")


# COMMAND ON A BROKEN RUN
@pytest.fixture
def tree(tmp_path, monkeypatch):
    folder = tmp_path / "build/signoff/gila"
    shutil.copytree(FIXTURE, folder)
    report = json.loads((folder / "report.json").read_text())
    report["inputs"] = {}
    (folder / "report.json").write_text(json.dumps(report))
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "design", tmp_path / "design")
    monkeypatch.chdir(tmp_path)
    return folder


def args():
    return type("Args", (), {"config": "signoff/gila.toml"})()


def test_run_without_commit_fails(tree):
    with pytest.raises(GilaError, match="no commit recorded"):
        tables.run(args())


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "spec/values.csv").unlink(), "values.csv is missing"),
    (lambda folder: (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\nhysteresis,tt temp=27,x,mV,layout\n"), "value 'x'"),
])
def test_run_with_bad_values_fails(tree, change, message):
    (tree / "commit").write_text(results.stamp(ROOT))
    change(tree)
    with pytest.raises(GilaError, match=message):
        tables.run(args())


def test_run_on_a_changed_design_point_fails(tree):
    (tree / "commit").write_text(results.stamp(ROOT))
    Path("design/gila_schmitt.json").write_text("{}\n")
    with pytest.raises(GilaError, match="design/gila_schmitt.json changed after the run"):
        tables.run(args())


def test_run_on_stale_inputs_fails(tree):
    report = json.loads((tree / "report.json").read_text())
    report["inputs"] = {"benches/hyst.sp": "0" * 64}
    (tree / "report.json").write_text(json.dumps(report))
    with pytest.raises(GilaError, match="other versions of benches/hyst.sp"):
        tables.run(args())


def test_fault_text_names_run_folders_from_the_project():
    report = {"checks": {"faults": {"items": [{"name": "recharge_open", "status": "pass", "text":
              "caught: see /tmp/clone/main/build/signoff/gila/faults/recharge_open/run/spec/pulse/x/run.log"}]}}}
    lines = tables.fault_table(report)
    assert lines[-1] == "| recharge_open | pass | caught: see build/signoff/gila/faults/recharge_open/run/spec/pulse/x/run.log |"
    assert tables.relative("4.1 mV at ff temp=125") == "4.1 mV at ff temp=125"
