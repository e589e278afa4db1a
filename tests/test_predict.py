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
    found = predict.misses(rows({"tt 27": (130.0, 100.0)}))
    known = {"schmitt.v_hl_mv", "schmitt.v_lh_mv"}
    assert predict.judge(found, set(), known) == ["schmitt.v_hl_mv misses by +30.0% and has no miss:predict/schmitt.v_hl_mv row"]
    assert predict.judge(found, {"schmitt.v_hl_mv"}, known) == []
    assert "now agrees" in predict.judge(found, {"schmitt.v_hl_mv", "schmitt.v_lh_mv"}, known)[0]
    assert "is not predicted" in predict.judge(found, {"schmitt.v_hl_mv", "schmitt.bogus"}, known)[0]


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
    with pytest.raises(GilaError, match=r"predictions\.tt 27\.sigma_v_lh_mv is missing"):
        predict.predictions({"predictions": {"tt 27": {"v_hl_mv": 1, "v_lh_mv": 1, "hysteresis_mv": 1, "sigma_v_hl_mv": 1}}}, "x")


def test_deck_measures_each_copy_and_temperature():
    text = predict.deck("LIB", "tt_mm", "CELL", 1.8, 3)
    assert sum(line.startswith("X") and line.endswith(" gila_schmitt") for line in text.splitlines()) == 3
    assert "meas tran v_hl_2_m40 find v(in) when v(out2)=0.9 fall=1" in text
    assert "meas tran v_lh_0_125 find v(in) when v(out0)=0.9 rise=1" in text
    assert not any(line.startswith("X") and " m=" in line for line in text.splitlines())
