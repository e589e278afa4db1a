import pytest

from gila import predict
from gila.errors import GilaError


def rows(pairs, figure="schmitt.v_hl_mv"):
    return predict.compare({(figure, where): value for where, (value, _) in pairs.items()},
                           {(figure, where): simulated for where, (_, simulated) in pairs.items()})


# LIMIT
@pytest.mark.parametrize("predicted, missed", [(120.1, True), (119.9, False), (79.9, True), (80.1, False)])
def test_just_past_twenty_percent_each_way(predicted, missed):
    found = predict.misses(rows({"tt 27": (predicted, 100.0)}))
    assert ("schmitt.v_hl_mv" in found) == missed


# WORST PICKED
@pytest.mark.parametrize("order", [("tt 27", "ss -40"), ("ss -40", "tt 27")])
def test_greatest_miss_in_both_orders(order):
    values = {"tt 27": (130.0, 100.0), "ss -40": (60.0, 100.0)}
    found = predict.misses(rows({where: values[where] for where in order}))
    assert found["schmitt.v_hl_mv"][1] == "ss -40"
    assert found["schmitt.v_hl_mv"][4] == pytest.approx(-0.4)


def test_sign_of_error_follows_prediction():
    assert predict.error(110.0, 100.0) == pytest.approx(0.1)
    assert predict.error(90.0, 100.0) == pytest.approx(-0.1)


# PENDING ROWS
def test_unlisted_miss_and_stale_row_are_problems():
    found = predict.accounts(predict.misses(rows({"tt 27": (130.0, 100.0)})))
    known = {"schmitt.v_hl_mv", "schmitt.v_lh_mv"}
    assert predict.judge(found, set(), known) == ["schmitt.v_hl_mv misses by +30.0% and has no miss:predict/schmitt.v_hl_mv row"]
    assert predict.judge(found, {"schmitt.v_hl_mv"}, known) == []
    assert "now agrees" in predict.judge(found, {"schmitt.v_hl_mv", "schmitt.v_lh_mv"}, known)[0]
    assert "is not predicted" in predict.judge(found, {"schmitt.v_hl_mv", "schmitt.bogus"}, known)[0]


# SIZING CLAIMS
TABLE = {"schmitt": {"hysteresis_min_mv": 150, "hysteresis_margin": 1.5, "sigma_max_mv": 15}}


def simulated(hysteresis, sigmas):
    values = {("case/schmitt.hysteresis_mv", where): value for where, value in hysteresis.items()}
    values |= {("case/schmitt.sigma_v_hl_mv", where): value for where, value in sigmas.items()}
    values |= {("case/schmitt.sigma_v_lh_mv", where): value / 2 for where, value in sigmas.items()}
    return values


@pytest.mark.parametrize("hysteresis, held", [(224.9, False), (225.1, True)])
def test_claim_just_past_the_hysteresis_floor(hysteresis, held):
    claims = predict.claims("case", TABLE, simulated({"tt 27": 600.0, "ss -40": hysteresis}, {"tt 27": 5.0}))
    assert claims[0] == ("case/sized.hysteresis_mv", 225.0, hysteresis, held)


@pytest.mark.parametrize("order", [("tt 27", "ss -40"), ("ss -40", "tt 27")])
@pytest.mark.parametrize("sigma, held", [(15.1, False), (14.9, True)])
def test_claim_takes_the_worst_sigma_in_both_orders(order, sigma, held):
    sigmas = {"tt 27": 5.0, "ss -40": sigma}
    claims = predict.claims("case", TABLE, simulated({"tt 27": 600.0}, {where: sigmas[where] for where in order}))
    assert claims[1] == ("case/sized.sigma_mv", 15, sigma, held)


def test_claim_without_figures_fails():
    with pytest.raises(GilaError, match="no hysteresis or sigma for case"):
        predict.claims("case", TABLE, {})


def test_pending_rows_are_read():
    text = "# comment\ngila:spec:area  no layout\nmiss:predict/schmitt.v_lh_mv   reason\n  miss:predict/schmitt.hysteresis_mv x\n"
    assert predict.listed(text) == {"schmitt.v_lh_mv", "schmitt.hysteresis_mv"}


# MISSING OR GARBLED
def test_missing_simulated_figure_fails():
    with pytest.raises(GilaError, match="ngspice gave no schmitt.v_hl_mv at tt 27"):
        predict.compare({("schmitt.v_hl_mv", "tt 27"): 1.0}, {})


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, None), (1.0, 0.0)])
def test_garbled_value_fails(predicted, simulated):
    with pytest.raises(GilaError):
        predict.error(predicted, simulated)


def test_design_point_without_predictions_fails():
    with pytest.raises(GilaError, match="key predictions is missing"):
        predict.predictions({"cell": "gila_schmitt", "devices": {}}, "design/gila_schmitt.json")
    found = predict.predictions({"predictions": {"tt 27": {figure: 1.0 for figure in predict.FIGURES}}}, "x", "wide")
    assert ("wide/schmitt.v_hl_mv", "tt 27") in found
    with pytest.raises(GilaError, match=r"predictions\.tt 27\.sigma_v_lh_mv is missing"):
        predict.predictions({"predictions": {"tt 27": {"v_hl_mv": 1, "v_lh_mv": 1, "hysteresis_mv": 1, "sigma_v_hl_mv": 1}}}, "x")


def test_deck_measures_each_copy_and_temperature():
    text = predict.deck("LIB", "tt_mm", "CELL", 1.8, 3, 20e-6, 5e-15)
    assert sum(line.startswith("X") and line.endswith(" gila_schmitt") for line in text.splitlines()) == 3
    assert "meas tran v_hl_2_m40 find v(in) when v(out2)=0.9 fall=1" in text
    assert "meas tran v_lh_0_125 find v(in) when v(out0)=0.9 rise=1" in text
    assert "C2 out2 0 5e-15" in text and "tran 5e-09 4.2e-05 0 5e-09" in text
    assert not any(line.startswith("X") and " m=" in line for line in text.splitlines())


def test_written_attempts_are_kept_and_the_rest_is_not():
    old = "# Predictions\n\n| old | table |\n\n## Attempts\n\n1. A first try.\n"
    assert predict.kept(old) == "## Attempts\n\n1. A first try.\n"
    assert predict.kept("# Predictions\n\n| old | table |\n") == ""
