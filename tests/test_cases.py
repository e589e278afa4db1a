from pathlib import Path

import pytest

from gila import cells, points, size, spec
from gila.errors import GilaError

ROOT = Path(__file__).resolve().parents[1]
FITS = ROOT / "tests" / "cases" / "fit"
SPECS = sorted((ROOT / "tests" / "cases").glob("*.toml")) + [ROOT / "specs" / "default.toml"]
SCHMITT = cells.get("gila_schmitt")

# Sized by make predict, which holds their predictions and ngspice to their targets; each takes a minute or more
SIZED_IN_PREDICT = ("sigma_tight", "sigma_wide")
FRONT_END_CASES = ("slowest_spad", "fastest_spad", "reach_100k", "reach_2k")  # their trigger is the default's
QUICK = [path for path in SPECS if path.stem not in SIZED_IN_PREDICT]


def size_of(table):
    return size.size_cell(SCHMITT, table, size.Fits(FITS, table["corners"]))


def test_own_cases_are_kept():
    assert len(SPECS) == 9
    assert set(SIZED_IN_PREDICT) | set(FRONT_END_CASES) <= {path.stem for path in SPECS}


@pytest.mark.parametrize("path", QUICK, ids=[path.stem for path in QUICK])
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


def test_width_outside_the_mismatch_fit_is_refused_before_any_candidate():
    table = spec.load(ROOT / "specs" / "default.toml")
    table["schmitt"] |= {"widths_um": [1.0, 16.0]}
    with pytest.raises(GilaError, match=r"mismatch fit: nfet_01v8 of w=16 l=0.5 um lies outside the fitted range, "
                                        r"W = 0.5 to 8 um and L = 0.15 to 1 um"):
        size_of(table)
