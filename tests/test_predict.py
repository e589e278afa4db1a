import shutil
import tomllib
from pathlib import Path

import pytest

from gila import cells, predict, results
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
FIXTURE = ROOT / "tests/fixtures/signoff"


def rows(pairs, figure="default/hyst.v_hl_mv"):
    return predict.compare({(figure, where): value for where, (value, _) in pairs.items()},
                           {(figure, where): simulated for where, (_, simulated) in pairs.items()})


# LIMIT
@pytest.mark.parametrize("predicted, missed", [(120.1, True), (119.9, False), (79.9, True), (80.1, False)])
def test_just_past_twenty_percent_each_way(predicted, missed):
    found = predict.misses(rows({"tt temp=27": (predicted, 100.0)}))
    assert ("default/hyst.v_hl_mv" in found) == missed


# WORST PICKED
@pytest.mark.parametrize("order", [("tt temp=27", "ss temp=-40"), ("ss temp=-40", "tt temp=27")])
def test_greatest_miss_in_both_orders(order):
    values = {"tt temp=27": (130.0, 100.0), "ss temp=-40": (60.0, 100.0)}
    found = predict.misses(rows({where: values[where] for where in order}))
    assert found["default/hyst.v_hl_mv"][1] == "ss temp=-40"
    assert found["default/hyst.v_hl_mv"][4] == pytest.approx(-0.4)


def test_sign_of_error_follows_prediction():
    assert predict.error(110.0, 100.0) == pytest.approx(0.1)
    assert predict.error(90.0, 100.0) == pytest.approx(-0.1)


# PENDING ROWS
def test_unlisted_miss_and_stale_row_are_problems():
    found = predict.accounts(predict.misses(rows({"tt temp=27": (130.0, 100.0)})))
    known = {"default/hyst.v_hl_mv", "default/hyst.v_lh_mv"}
    assert predict.judge(found, set(), known) == [
        "default/hyst.v_hl_mv misses by +30.0% and has no miss:predict/default/hyst.v_hl_mv row"]
    assert predict.judge(found, {"default/hyst.v_hl_mv"}, known) == []
    assert "now agrees" in predict.judge(found, {"default/hyst.v_hl_mv", "default/hyst.v_lh_mv"}, known)[0]
    assert "is not predicted" in predict.judge(found, {"default/hyst.v_hl_mv", "default/hyst.bogus"}, known)[0]


# SIZING CLAIMS
WANTED = [("hyst.hysteresis_mv", "min", 225.0), ("hyst.v_hl_mv/sigma", "max", 15.0), ("hyst.v_lh_mv/sigma", "max", 15.0)]


def simulated(hysteresis, sigmas):
    values = {("case/hyst.hysteresis_mv", where): value for where, value in hysteresis.items()}
    values |= {("case/hyst.v_hl_mv/sigma", where): value for where, value in sigmas.items()}
    values |= {("case/hyst.v_lh_mv/sigma", where): value / 2 for where, value in sigmas.items()}
    return values


@pytest.mark.parametrize("hysteresis, held", [(224.9, False), (225.1, True)])
def test_claim_just_past_the_hysteresis_floor(hysteresis, held):
    claims = predict.claims("case", WANTED, simulated({"tt temp=27": 600.0, "ss temp=-40": hysteresis}, {"tt temp=27": 5.0}))
    assert claims[0] == ("case/sized/hyst.hysteresis_mv", 225.0, hysteresis, held)


@pytest.mark.parametrize("order", [("tt temp=27", "ss temp=-40"), ("ss temp=-40", "tt temp=27")])
@pytest.mark.parametrize("sigma, held", [(15.1, False), (14.9, True)])
def test_claim_takes_the_worst_sigma_in_both_orders(order, sigma, held):
    sigmas = {"tt temp=27": 5.0, "ss temp=-40": sigma}
    claims = predict.claims("case", WANTED, simulated({"tt temp=27": 600.0}, {where: sigmas[where] for where in order}))
    assert claims[1] == ("case/sized/hyst.v_hl_mv/sigma", 15.0, sigma, held)


def test_claim_without_figures_fails():
    with pytest.raises(GilaError, match="ngspice gave no hyst.hysteresis_mv for case"):
        predict.claims("case", WANTED, {})
    with pytest.raises(GilaError, match="not min or max"):
        predict.claims("case", [("hyst.hysteresis_mv", "above", 1.0)], simulated({"tt temp=27": 1.0}, {}))


@pytest.mark.parametrize("hysteresis, sigma, problems", [
    (225.1, 14.9, []),
    (224.9, 14.9, ["case: gila_schmitt is sized for 225 of hyst.hysteresis_mv and predicts 224.9 at worst"]),
    (225.1, 15.1, ["case: gila_schmitt is sized for 15 of hyst.v_hl_mv/sigma and predicts 15.1 at worst"])])
def test_design_point_promises_its_own_targets(hysteresis, sigma, problems):
    # The sizing tests of sigma_tight and sigma_wide moved into make predict, which makes this check
    predicted = simulated({"tt temp=27": 600.0, "ff temp=125": hysteresis}, {"ff temp=125": sigma, "tt temp=27": 3.0})
    assert predict.promises("case", "gila_schmitt", WANTED, predicted) == problems


def test_pending_rows_are_read():
    text = ("# comment\ngila:spec:area  no layout\nmiss:predict/default/hyst.v_lh_mv/sigma   reason\n"
            "  miss:predict/case/sized/hyst.hysteresis_mv x\n")
    assert predict.listed(text) == {"default/hyst.v_lh_mv/sigma", "case/sized/hyst.hysteresis_mv"}


# MISSING OR GARBLED
def test_missing_simulated_figure_fails():
    with pytest.raises(GilaError, match="ngspice gave no default/hyst.v_hl_mv at tt temp=27"):
        predict.compare({("default/hyst.v_hl_mv", "tt temp=27"): 1.0}, {})


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, None), (1.0, 0.0)])
def test_garbled_value_fails(predicted, simulated):
    with pytest.raises(GilaError):
        predict.error(predicted, simulated)


def test_design_point_without_predictions_fails():
    cell = cells.get("gila_schmitt")
    with pytest.raises(GilaError, match="key predictions is missing"):
        predict.predictions(cell, {"cell": "gila_schmitt", "devices": {}}, "design/gila_schmitt.json")
    row = {figure.name: 1.0 for figure in cell.figures}
    found = predict.predictions(cell, {"predictions": {"tt temp=27.0": row}}, "x", "wide")
    assert ("wide/hyst.v_hl_mv", "tt temp=27") in found

    # A figure may be predicted at some points only, but at one at least
    found = predict.predictions(cell, {"predictions": {"tt temp=27": row, "ss temp=27": {"hyst.v_hl_mv": 2.0}}}, "x")
    assert ("default/hyst.v_hl_mv", "ss temp=27") in found and ("default/hyst.v_lh_mv", "ss temp=27") not in found
    del row["hyst.v_lh_mv/sigma"]
    with pytest.raises(GilaError, match=r"no point predicts hyst\.v_lh_mv/sigma"):
        predict.predictions(cell, {"predictions": {"tt temp=27": row}}, "x")
    with pytest.raises(GilaError, match=r"predictions\.tt temp=27 holds hyst\.nothing_mv"):
        predict.predictions(cell, {"predictions": {"tt temp=27": {"hyst.nothing_mv": 1.0}}}, "x")


# MEASURED FIGURES
def test_measured_reads_rows_and_nominal_logs():
    rows = results.rows(ROOT / "signoff/gila.toml")
    found = predict.measured(FIXTURE, cells.load(), rows)
    assert found[("hyst.hysteresis_mv", "ff temp=125")] == (pytest.approx(554.19), "extracted")
    assert found[("hyst.v_hl_mv", "tt temp=27")] == (pytest.approx(1122.19), "extracted")
    assert ("hyst.v_hl_mv/sigma", "tt temp=27") not in found


def test_bench_rows_on_two_kinds_of_netlist_fail(tmp_path):
    shutil.copytree(FIXTURE, tmp_path / "run")
    path = tmp_path / "run/spec/values.csv"
    text = path.read_text().splitlines()
    text[1] = text[1].replace(",layout", ",schematic")
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(GilaError, match="rows of bench hyst ran on 2 kinds of netlist"):
        predict.measured(tmp_path / "run", cells.load(), results.rows(ROOT / "signoff/gila.toml"))


def test_points_that_no_run_measured_are_simulated(monkeypatch, tmp_path):
    rows = results.rows(ROOT / "signoff/gila.toml")
    table = cells.load()
    first = predict.measured(FIXTURE, table, rows)
    asked = {("default/hyst.hysteresis_mv", "ff temp=125"): 550.0, ("default/hyst.v_hl_mv/sigma", "tt temp=27"): 5.0}
    calls = []

    def simulate(config, bench, corners, params, samples, out, schematic):
        calls.append((bench, corners, params, samples, schematic))
        (out / "spec").mkdir(parents=True)
        (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                             'v_hl_sigma,"tt temp=27.0, sigma of 40 samples",6.0,mV,layout\n')

    monkeypatch.setattr(predict, "simulate", simulate)
    found, sources, _ = predict.gather("default", asked, "signoff/gila.toml", tmp_path, table, rows, first)
    assert calls == [("hyst", {"tt"}, {"temp": {27.0}}, 40, False)]
    assert found == {("default/hyst.hysteresis_mv", "ff temp=125"): pytest.approx(554.19),
                     ("default/hyst.v_hl_mv/sigma", "tt temp=27"): 6.0}
    assert sources == {"extracted"}


def test_nothing_is_simulated_where_the_run_measured_all(monkeypatch, tmp_path):
    rows = results.rows(ROOT / "signoff/gila.toml")
    first = predict.measured(FIXTURE, cells.load(), rows)
    monkeypatch.setattr(predict, "simulate", lambda *args, **kwargs: pytest.fail("simulated"))
    found, _, _ = predict.gather("default", {("default/hyst.v_lh_mv", "ff temp=-40"): 480.0}, "c", tmp_path, cells.load(), rows, first)
    assert list(found) == [("default/hyst.v_lh_mv", "ff temp=-40")]


def test_two_swept_parameters_fail_before_any_run(tmp_path):
    with pytest.raises(GilaError, match="one parameter with --at; pulse needs rvcr, temp"):
        predict.simulate("c", "pulse", {"tt"}, {"temp": {27.0}, "rvcr": {1e4}}, 0, tmp_path / "out", False)
    assert not (tmp_path / "out").exists()


def test_samples_come_from_the_row():
    rows = results.rows(ROOT / "signoff/gila.toml")
    assert predict.samples_of(rows, "hyst.v_lh_mv/sigma") == 40
    with pytest.raises(GilaError, match="no single specification row"):
        predict.samples_of(rows, "hyst.hysteresis_mv/sigma")


def test_case_config_holds_the_schematics_and_benches(tmp_path):
    path = predict.case_config(tmp_path, cells.load(), ("gila_schmitt",))
    data = tomllib.loads(path.read_text())
    assert data["include"] == ["signoff/gila.limits.toml"]
    assert data["library"]["layout"] == "" and data["library"]["schematic"].endswith("/cells/{cell}.spice")
    assert sorted(data["library"]["cells"]) == sorted(cells.load())

    # A cell without predicted figures gives no prediction
    assert predict.predictions(cells.get("gila_hv"), {"cell": "gila_hv", "devices": {}}, "x") == {}
    assert data["bench"] == [{"name": "hyst", "deck": "benches/hyst.sp", "cell": ["gila_schmitt"]}]


def test_written_attempts_are_kept_and_the_rest_is_not():
    old = "# Predictions\n\n| old | table |\n\n## Attempts\n\n1. A first try.\n"
    assert predict.kept(old) == "## Attempts\n\n1. A first try.\n"
    assert predict.kept("# Predictions\n\n| old | table |\n") == ""


def test_a_measured_point_without_a_prediction_is_a_problem():
    predicted = {("default/pulse.quench_delay_ns", "tt rvcr=10000 temp=27"): 2.0}
    measured = {("pulse.quench_delay_ns", "tt rvcr=10000 temp=27"): (2.1, "schematic"),
                ("pulse.quench_delay_ns", "ss rvcr=10000 temp=125"): (2.4, "schematic"),
                ("pulse.rch_width_ns", "ss rvcr=10000 temp=125"): (5.0, "schematic")}
    assert predict.unpredicted(predicted, measured) == [
        "pulse.quench_delay_ns was measured at ss rvcr=10000 temp=125, but default predicts nothing there"]
    predicted[("default/pulse.quench_delay_ns", "ss rvcr=10000 temp=125")] = 2.5
    assert predict.unpredicted(predicted, measured) == []


# AREA ESTIMATES
def test_area_estimate_meets_the_drawn_area():
    sized = {"gila_fe": {"cell_area_um2": {"gila_hv": 233.1}}, "gila_hv": {}}
    predicted, drawn = predict.areas(sized, {"figures": {"gila_hv.area_um2": 158.64, "gila_schmitt.area_um2": 17.3}})
    key = ("default/gila_hv.area_um2", "layout")
    assert predicted == {key: 233.1} and drawn == {key: 158.64}
    assert "default/gila_hv.area_um2" in predict.misses(predict.compare(predicted, drawn))


@pytest.mark.parametrize("drawn, missed", [(194.0, True), (195.0, False)])
def test_area_just_past_twenty_percent(drawn, missed):
    predicted, measured = predict.areas({"gila_fe": {"cell_area_um2": {"gila_hv": 233.0}}},
                                        {"figures": {"gila_hv.area_um2": drawn}})
    assert ("default/gila_hv.area_um2" in predict.misses(predict.compare(predicted, measured))) == missed


@pytest.mark.parametrize("report, message", [
    ({"figures": {"gila_schmitt.area_um2": 17.3}}, "signoff measured no gila_hv.area_um2"),
    ({}, "signoff's report holds no figures"),
])
def test_area_without_a_drawn_figure_fails(report, message):
    with pytest.raises(GilaError, match=message):
        predict.areas({"gila_fe": {"cell_area_um2": {"gila_hv": 233.1}}}, report)


def test_area_estimated_twice_fails():
    sized = {"gila_fe": {"cell_area_um2": {"gila_hv": 233.1}}, "gila_hv": {"cell_area_um2": {"gila_hv": 200.0}}}
    with pytest.raises(GilaError, match="two design points estimate the area of gila_hv"):
        predict.areas(sized, {"figures": {"gila_hv.area_um2": 158.64}})
