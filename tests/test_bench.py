from pathlib import Path

import pytest

from gila import bench
from gila.errors import GilaError


def test_parameters_are_read_with_their_suffixes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ramp=20u\n.PARAM load = 5f\n.param big=1.5meg\n.param plain=2e-3\n")
    assert bench.parameters(deck, ["ramp", "load", "big", "plain"]) == pytest.approx(
        {"ramp": 20e-6, "load": 5e-15, "big": 1.5e6, "plain": 2e-3})


def test_hysteresis_bench_gives_ramp_and_load():
    assert bench.parameters(Path(__file__).resolve().parents[1] / "benches/hyst.sp", ["ramp", "load", "vdd"]) == pytest.approx(
        {"ramp": 20e-6, "load": 5e-15, "vdd": 1.8})


@pytest.mark.parametrize("text, message", [("title\n", "has no .param ramp"),
                                           ("title\n.param ramp=twenty\n", "is not a number"),
                                           ("title\n.param ramp={2*x}\n", "is not a number")])
def test_missing_or_garbled_parameter_fails(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(GilaError, match=message):
        bench.parameters(deck, ["ramp"])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(GilaError, match="is missing"):
        bench.parameters(tmp_path / "none.sp", ["ramp"])
