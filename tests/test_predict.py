import shutil
import tomllib
from pathlib import Path

import pytest

from gila import cells, predict, results, spec
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
FIXTURE = ROOT / "tests/fixtures/signoff"
SIM_LOGS = ROOT / "tests/fixtures/signoff_sim"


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


# A miss at a point that only the full run simulates is listed for it alone
def test_rows_of_the_full_run_are_read_by_it_alone():
    text = "miss:predict/case/hyst.v_lh_mv/sigma  at tt 27 C\nmiss:predict-full/case/sized/hyst.v_lh_mv/sigma  at ss -40 C\n"
    assert predict.listed(text) == {"case/hyst.v_lh_mv/sigma"}
    assert predict.listed(text, full=True) == {"case/hyst.v_lh_mv/sigma", "case/sized/hyst.v_lh_mv/sigma"}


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
    found, sources, _, _, _ = predict.gather("default", asked, "signoff/gila.toml", tmp_path, table, rows, first)
    assert calls == [(["hyst"], {"tt"}, {"temp": {27.0}}, 40, False)]
    assert found == {("default/hyst.hysteresis_mv", "ff temp=125"): pytest.approx(554.19),
                     ("default/hyst.v_hl_mv/sigma", "tt temp=27"): 6.0}
    assert sources == {"extracted"}


def test_a_schmitt_case_draws_its_samples_at_each_of_the_three_points_alone(monkeypatch, tmp_path):
    rows = results.rows(ROOT / "signoff/gila.toml")
    calls = []

    def simulate(config, bench, corners, params, samples, out, schematic):
        calls.append((bench, corners, params, samples, schematic))
        (corner,), (temp,) = corners, params["temp"]
        (out / "spec").mkdir(parents=True)
        (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                             f'v_lh_sigma,"{corner} temp={temp}, sigma of 40 samples",6.0,mV,schematic\n')

    monkeypatch.setattr(predict, "simulate", simulate)
    asked = {("case/hyst.v_lh_mv/sigma", f"{corner} temp={temp:g}"): 5.0 for corner, temp in predict.CI_POINTS}
    found, _, commands, _, _ = predict.gather("case", asked, "c", tmp_path, cells.load(), rows, asked=predict.CI_POINTS)
    assert calls == [(["hyst"], {corner}, {"temp": {temp}}, 40, True) for corner, temp in predict.CI_POINTS]
    assert found == {key: 6.0 for key in asked} and len(commands) == 3
    assert predict.asked_at("tt temp=-40", predict.CI_POINTS) is False


def test_nothing_is_simulated_where_the_run_measured_all(monkeypatch, tmp_path):
    rows = results.rows(ROOT / "signoff/gila.toml")
    first = predict.measured(FIXTURE, cells.load(), rows)
    monkeypatch.setattr(predict, "simulate", lambda *args, **kwargs: pytest.fail("simulated"))
    found, _, _, _, _ = predict.gather("default", {("default/hyst.v_lh_mv", "ff temp=-40"): 480.0}, "c", tmp_path, cells.load(), rows, first)
    assert list(found) == [("default/hyst.v_lh_mv", "ff temp=-40")]


def test_two_swept_parameters_fail_before_any_run(tmp_path):
    with pytest.raises(GilaError, match="one parameter with --at; pulse needs rvcr, temp"):
        predict.simulate("c", ["pulse"], {"tt"}, {"temp": {27.0}, "rvcr": {1e4}}, 0, tmp_path / "out", False)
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


# FRONT-END CASES
LIMITS = ROOT / "signoff/gila.limits.toml"


def front_end_case(**changes):
    table = spec.load(ROOT / "specs/default.toml")
    table["front_end"] = table["front_end"] | changes
    return table


def test_front_end_config_holds_the_case_and_the_spad_model(tmp_path):
    table = front_end_case(cj_ff=150, vex_v=2.5, rs_kohm=2.0, vddh_v=3.6, vbd_v=12, rvcr_kohm=[80, 12])
    path = predict.front_end_config(tmp_path, cells.load(), ("gila_fe",), table)
    data = tomllib.loads(path.read_text())
    locked = tomllib.loads(LIMITS.read_text())
    assert "include" not in data
    assert (data["kind"], data["kit"]) == (locked["kind"], locked["kit"])
    assert data["spice"]["include"] == ["models/spad.spice"]
    assert data["library"]["layout"] == "" and data["library"]["schematic"] == f"{tmp_path.as_posix()}/cells/{{cell}}.spice"

    # Corners: the table's, with the case's params
    assert [corner["name"] for corner in data["corner"]] == [corner["name"] for corner in locked["corner"]]
    for mine, theirs in zip(data["corner"], locked["corner"]):
        assert {key: value for key, value in mine.items() if key != "params"} == \
            {key: value for key, value in theirs.items() if key != "params"}
        assert mine["params"] == {"vbd": 12.0, "vex": 2.5, "cj": 1.5e-13, "rs": 2000.0, "vddh": 3.6,
                                  "rvcr_low": 12000.0, "rvcr_high": 80000.0}

    # Rows of the front end's benches, with the case's settings; the project's power-up row
    rows = {row["name"]: row for row in data["spec"]}
    assert sorted(rows) == ["dead_time", "powerup", "quench_delay", "quiescent_current", "retrigger_recovery", "vcr_r_min"]
    for name in ("quench_delay", "dead_time", "retrigger_recovery"):
        assert rows[name]["at"] == {"temp": [-40, 27, 125], "rvcr": [80000.0, 12000.0]}
    assert rows["quench_delay"]["max"] == 3.0 and rows["powerup"]["min"] == rows["powerup"]["max"] == 1
    project = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/gila.toml").read_text())["bench"]}
    assert data["bench"] == [project[name] for name in ("vcr", "pulse", "retrig", "idle", "powerup")]
    predict.check_models(path)


def test_front_end_config_holds_a_row_to_the_case_s_own_limit(tmp_path):
    table = front_end_case(r_min_max_kohm=100, rvcr_kohm=[100, 300], quench_delay_max_ns=2.5)
    rows = {row["name"]: row for row in tomllib.loads(predict.front_end_config(
        tmp_path, cells.load(), ("gila_fe",), table).read_text())["spec"]}
    assert rows["vcr_r_min"]["max"] == 100 and rows["quench_delay"]["max"] == 2.5
    assert rows["retrigger_recovery"]["max"] == 80.0 and rows["powerup"]["max"] == 1
    with pytest.raises(GilaError, match="row dead_time has 2 bounds and 1 keys"):
        predict.stated({"name": "dead_time", "figure": "pulse.dead_time_ns", "min": 1, "max": 40},
                       table["front_end"], {"dead_time_max_ns": ["pulse.dead_time_ns"]})


def test_front_end_config_without_the_spad_model_fails_before_any_run(tmp_path, monkeypatch):
    text = (ROOT / "signoff/gila.toml").read_text().replace('[spice]\ninclude = ["models/spad.spice"]\n', "")
    assert "spad.spice" not in text
    (tmp_path / "gila.toml").write_text(text)
    (tmp_path / "cases").mkdir()
    (tmp_path / "cases/bigger_spad.toml").write_text(
        (ROOT / "specs/default.toml").read_text().replace("cj_ff = 100\n", "cj_ff = 150\n"))
    monkeypatch.setattr(predict, "CASES", tmp_path / "cases")
    monkeypatch.setattr(predict, "simulate", lambda *args, **kwargs: pytest.fail("simulated"))
    monkeypatch.setattr(predict, "size_case", lambda *args, **kwargs: pytest.fail("sized"))
    with pytest.raises(GilaError, match=r"bench vcr instantiates spad, which no cell of the library and no \[spice\] include"):
        predict.plan(ROOT / "specs/default.toml", tmp_path / "runs", cells.load(), tmp_path / "gila.toml")


def test_an_include_that_is_missing_fails(tmp_path):
    (tmp_path / "gila.toml").write_text('[library]\ncells = ["gila_fe"]\n\n[spice]\ninclude = ["models/nothing.spice"]\n')
    with pytest.raises(GilaError, match="include models/nothing.spice is missing"):
        predict.check_models(tmp_path / "gila.toml")


def test_instances_skip_the_title_and_the_control_section():
    deck = "Xtitle line gila_schmitt\nXspad k a ev spad vbd={vbd}\n.control\nxnot here\n.endc\nXdut a b gila_fe\n"
    assert predict.instances(deck) == {"spad", "gila_fe"}
    assert predict.subcircuits(".subckt spad K A EV vbd=10\n.ends\n  .SUBCKT Other a b\n") == {"spad", "other"}


@pytest.mark.parametrize("text, message", [
    (None, "the specification table, is missing"),
    ("kind = \"analog\"\nkit = [\n", "not TOML"),
    ('kind = "analog"\nkit = "sky130"\n', "corner is missing"),
    ('kind = "analog"\nkit = "sky130"\n[[corner]]\nname = "tt"\n[[spec]]\nname = "a"\nfigure = "b.c"\n',
     "a corner without a name or a params table"),
    ('kind = "analog"\n[[corner]]\nname = "tt"\nparams = {}\n[[spec]]\nname = "a"\nfigure = "b.c"\n', "kit is missing"),
    ('kind = "analog"\nkit = "sky130"\n[[corner]]\nname = "tt"\nparams = {}\n[[spec]]\nname = "a"\n',
     "a \\[\\[spec\\]\\] row without a name or figure"),
    ('kind = "analog"\nkit = "sky130"\n[[corner]]\nname = "tt"\nparams = {}\n[[spec]]\nname = "a"\nfigure = "b.c"\nat = "tt"\n',
     "row a has an at that is not a table"),
])
def test_missing_or_garbled_limits_table_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    (tmp_path / "gila.toml").write_text(f'include = "{path.as_posix()}"\n' + (ROOT / "signoff/gila.toml").read_text()
                                        .split("\n", 1)[1])
    with pytest.raises(GilaError, match=message):
        predict.front_end_config(tmp_path / "case", cells.load(), ("gila_fe",), front_end_case(), tmp_path / "gila.toml")


def test_a_project_row_without_a_figure_fails(tmp_path):
    (tmp_path / "gila.toml").write_text((ROOT / "signoff/gila.toml").read_text() + '\n[[spec]]\nname = "loose"\n')
    with pytest.raises(GilaError, match=r"gila.toml: a \[\[spec\]\] row without a name or figure"):
        predict.front_end_config(tmp_path / "case", cells.load(), ("gila_fe",), front_end_case(), tmp_path / "gila.toml")


def test_a_corner_param_that_a_case_cannot_state_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("params = {vddh = 3.3,", "params = {vdd_io = 3.0, vddh = 3.3,", 1))
    (tmp_path / "gila.toml").write_text(f'include = "{path.as_posix()}"\n')
    with pytest.raises(GilaError, match="corner tt sets vdd_io, which a case cannot state"):
        predict.front_end_config(tmp_path / "case", cells.load(), ("gila_fe",), front_end_case(), tmp_path / "gila.toml")


def test_a_project_that_includes_two_tables_fails(tmp_path):
    (tmp_path / "gila.toml").write_text('include = ["signoff/gila.limits.toml", "other.toml"]\n')
    with pytest.raises(GilaError, match="includes 2 files, not the one specification table"):
        predict.specification_table(tmp_path / "gila.toml")


def test_a_schmitt_case_keeps_the_included_table_and_a_thick_cell_is_measured_on_the_front_end():
    table = cells.load()
    assert predict.measured_on(table, ("gila_schmitt",)) == ("gila_schmitt",)
    assert predict.measured_on(table, ("gila_hv",)) == ("gila_control", "gila_fe", "gila_hv")
    assert predict.front_ends(table) == ("gila_fe",)


# POINTS OF A FRONT-END CASE
def test_the_three_points_are_asked_for_with_every_bench(tmp_path, monkeypatch):
    calls = []

    def simulate(config, benches, corners, params, samples, out, schematic):
        calls.append((list(benches), corners, params, samples, schematic))
        (out / "spec").mkdir(parents=True)
        corner, = corners or {"tt"}
        temp, = params.get("temp", {27.0})
        (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                             f"quench_delay,{corner} rvcr=10000.0 temp={temp},2.0,ns,schematic\n")
        shutil.copy(SIM_LOGS / "met.log", out / "sim.log")
        return "signoff sim"

    monkeypatch.setattr(predict, "simulate", simulate)
    path = predict.front_end_config(tmp_path / "case", cells.load(), ("gila_fe",), front_end_case())
    study = predict.Study("case", {}, path, ("gila_fe",), ("gila_fe",), front_end=True)
    predicted = {("case/pulse.quench_delay_ns", "ss rvcr=10000 temp=125"): 2.1}
    found, sources, commands, have, judged = predict.gather_front_end(study, predicted, tmp_path, cells.load())
    benches = ["vcr", "pulse", "retrig", "idle", "powerup"]
    expected = [(benches, {"tt"}, {"temp": {27.0}}, 0, True), (benches, {"ss"}, {"temp": {125.0}}, 0, True),
                (benches, {"ff"}, {"temp": {-40.0}}, 0, True)]
    assert len(calls) == 3 and all(call in calls for call in expected)
    assert found == {("case/pulse.quench_delay_ns", "ss rvcr=10000 temp=125"): 2.0} and sources == {"schematic"}
    assert ("pulse.quench_delay_ns", "ff rvcr=10000 temp=-40") in have and len(commands) == 3
    assert len(judged) == 18 and all(verdict.holds for verdict in judged)

    calls.clear()
    predict.gather_front_end(study, predicted, tmp_path / "full", cells.load(), None)
    assert calls == [(benches, set(), {}, 0, True)]


@pytest.mark.parametrize("where, asked", [("tt rvcr=10000 temp=27", True), ("ss temp=125", True), ("ff temp=-40", True),
                                          ("tt temp=125", False), ("ss rvcr=100000 temp=27", False)])
def test_only_the_three_points_are_compared(where, asked):
    assert predict.asked_at(where, predict.CI_POINTS) == asked
    assert predict.asked_at(where, None)


# SIGNOFF'S VERDICTS ON A CASE'S ROWS
CASE_ROWS = {"quench_delay": "pulse.quench_delay_ns", "dead_time": "pulse.dead_time_ns",
             "retrigger_recovery": "retrig.recovery_ns", "quiescent_current": "idle.iq_ua", "vcr_r_min": "vcr.r_min_kohm",
             "powerup": "powerup.sense_rises"}


def rows_of(*names):
    return {name: CASE_ROWS[name] for name in names}


def sim_log(tmp_path, text, label="tt_temp_27"):
    out = tmp_path / label
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(text)
    return out


def test_signoff_verdicts_are_read_from_its_log(tmp_path):
    out = sim_log(tmp_path, (SIM_LOGS / "met.log").read_text())
    found = predict.verdicts("case", out, CASE_ROWS)
    assert [verdict.key for verdict in found] == [f"case/spec/{name}" for name in CASE_ROWS]
    assert all(verdict.holds and verdict.run == "tt_temp_27" for verdict in found)
    assert [verdict.figure for verdict in found] == list(CASE_ROWS.values())
    assert found[0].detail.startswith("2.31916 ns (at most 3) at tt rvcr=10000.0 temp=27.0")
    assert predict.verdict_accounts(found) == {}


def test_rows_that_signoff_missed_or_did_not_judge_are_misses(tmp_path):
    out = sim_log(tmp_path, (SIM_LOGS / "missed.log").read_text())
    found = {verdict.key: verdict for verdict in predict.verdicts("case", out, CASE_ROWS)}
    assert [key for key, verdict in found.items() if verdict.holds] == []
    assert found["case/spec/dead_time"].status == "missed on the schematic"
    assert found["case/spec/powerup"].status == "not judged"
    accounts = predict.verdict_accounts(found.values())
    assert accounts["case/spec/quench_delay"].startswith("missed on the schematic in tt_temp_27: 2.31916 ns (at most 2.25)")
    assert predict.judge(accounts, set(), set(accounts))[0].endswith("has no miss:predict/case/spec/dead_time row")
    assert predict.judge(accounts, set(accounts), set(accounts)) == []


def test_a_row_that_gave_no_value_at_a_point_is_a_miss(tmp_path):
    out = sim_log(tmp_path, (SIM_LOGS / "no_value.log").read_text())
    found = {verdict.key: verdict for verdict in predict.verdicts("case", out, rows_of("quench_delay", "dead_time"))}
    assert [verdict.status for verdict in found.values()] == ["not measured", "not measured"]
    account = predict.verdict_accounts(found.values())["case/spec/quench_delay"]
    assert account.startswith("not measured in tt_temp_27: 1 of 2 runs gave no value: at tt rvcr=100000.0 temp=27.0")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_row_missed_in_one_of_two_runs_is_a_miss_in_both_orders(tmp_path, order):
    logs = ["row dead_time, missed on the schematic: 41 ns (at most 40) at ss temp=125\n",
            "row dead_time, met on the schematic: 39 ns (at most 40) at ff temp=-40\n"]
    found = []
    for index in order:
        found += predict.verdicts("case", sim_log(tmp_path, logs[index], f"run{index}"), rows_of("dead_time"))
    assert predict.verdict_accounts(found) == {
        "case/spec/dead_time": "missed on the schematic in run0: 41 ns (at most 40) at ss temp=125"}
    found += predict.verdicts("case", sim_log(tmp_path, logs[0].replace("41", "42"), "run2"), rows_of("dead_time"))
    account = predict.verdict_accounts(found)["case/spec/dead_time"]
    assert "run0: 41 ns" in account and "run2: 42 ns" in account


def test_a_status_that_is_not_met_does_not_hold(tmp_path):
    out = sim_log(tmp_path, "signoff sim: row powerup, met? (at least 1): 1 edges at tt temp=27\n")
    verdict, = predict.verdicts("case", out, rows_of("powerup"))
    assert not verdict.holds


@pytest.mark.parametrize("text, message", [
    ("row quench_delay met 2.3 ns\n", "cannot read the row verdict"),
    ("row powerup, met: 1 edges\nrow powerup, met: 1 edges\n", "judged twice"),
])
def test_a_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(GilaError, match=message):
        predict.verdicts("case", sim_log(tmp_path, text), rows_of("powerup"))


def test_a_run_without_its_log_fails(tmp_path):
    with pytest.raises(GilaError, match="sim.log is missing"):
        predict.verdicts("case", tmp_path, rows_of("powerup"))


def test_a_row_figure_that_a_log_prints_as_nan_is_left_to_the_row(tmp_path):
    shutil.copytree(FIXTURE, tmp_path / "run")
    log = tmp_path / "run/spec/hyst/tt_temp_27/run.log"
    log.write_text(log.read_text() + "\nhysteresis_mv = nan\n")
    path = tmp_path / "run/spec/values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("hysteresis,tt temp=27,")))
    found = predict.measured(tmp_path / "run", cells.load(), results.rows(ROOT / "signoff/gila.toml"))
    assert ("hyst.hysteresis_mv", "tt temp=27") not in found
    assert ("hyst.v_hl_mv", "tt temp=27") in found
