from pathlib import Path

import pytest

from gila import cells, points, size, spec
from gila.errors import GilaError

ROOT = Path(__file__).resolve().parents[1]
FITS = ROOT / "tests" / "cases" / "fit"
SPECS = sorted((ROOT / "tests" / "cases").glob("*.toml")) + [ROOT / "specs" / "default.toml"]
SCHMITT = cells.get("gila_schmitt")


def size_of(table):
    return size.size_cell(SCHMITT, table, size.Fits(FITS, table["corners"]))


def test_three_own_cases_are_kept():
    assert len(SPECS) == 4


@pytest.mark.parametrize("path", SPECS, ids=[path.stem for path in SPECS])
def test_each_specification_is_sized_to_its_own_targets(path):
    table = spec.load(path)
    point = size_of(table)
    schmitt = table["schmitt"]
    assert point["cell"] == "gila_schmitt" and point["vdd"] == table["vdd"]
    assert set(point["predictions"]) == {points.name(corner, {"temp": temp})
                                         for corner in table["corners"] for temp in table["temperatures"]}
    rows = point["predictions"].values()
    assert len(rows) == len(table["corners"]) * len(table["temperatures"])
    assert min(row["hyst.hysteresis_mv"] for row in rows) >= schmitt["hysteresis_min_mv"] * schmitt["hysteresis_margin"]
    assert max(max(row["hyst.v_hl_mv/sigma"], row["hyst.v_lh_mv/sigma"]) for row in rows) <= schmitt["sigma_max_mv"]
    assert all(device["w"] in schmitt["widths_um"] for device in point["devices"].values())


def test_unreachable_hysteresis_is_refused_naming_the_target():
    table = spec.load(ROOT / "specs" / "default.toml")
    table["schmitt"] |= {"hysteresis_min_mv": 800, "widths_um": [1.0, 4.0]}
    with pytest.raises(GilaError, match=r"holds 1200 mV of hysteresis \(schmitt.hysteresis_min_mv"):
        size_of(table)


def test_unreachable_sigma_is_refused_naming_the_target():
    table = spec.load(ROOT / "specs" / "default.toml")
    table["schmitt"] |= {"sigma_max_mv": 1.0, "widths_um": [1.0]}
    with pytest.raises(GilaError, match=r"also holds 1.0 mV of sigma \(schmitt.sigma_max_mv\)"):
        size_of(table)
