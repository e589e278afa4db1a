"""Specifications at the edge of what the front end can serve: sized, or refused with the circuit condition named."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gila import cells, design, size, spec
from gila.errors import GilaError

ROOT = Path(__file__).resolve().parents[1]
REFUSED = ROOT / "tests" / "cases" / "refused"
FITS = ROOT / "tests" / "cases" / "fit"
TABLE = cells.load()


def loaded(name):
    table = spec.load(REFUSED / f"{name}.toml", TABLE)
    return table, size.Fits(FITS, table["corners"])


def committed(name):
    return design.load(ROOT / "design" / f"{name}.json")


# REFUSED BY GILA_HV

@pytest.mark.parametrize("name, message", [
    ("detection", r"detection: at ss temp=-40 at VTUNE = VDDH the avalanche holds ANODE at 1\.1\d\d V \(vex_v = 1\.3 V "
                  r"through rs_kohm = 1 kOhm against the VCR\), which clears the detection threshold 0\.9\d\d V by "
                  r"0\.1\d\d V, under hv\.detect_margin_v = 0\.2 V, even with MD at W = 20 um"),
    ("quench", r"quench: vex_v \+ 0\.5 V = 3\.3 V, .* does not lie below vddh_v = 3\.3 V"),
])
def test_a_spad_outside_the_region_is_refused_by_its_condition(name, message):
    table, fits = loaded(name)
    with pytest.raises(GilaError, match=message):
        size.size_cell(TABLE["gila_hv"], table, fits, {"gila_schmitt": committed("gila_schmitt")})


# The control keeps its committed delays here, which a fresh sizing for this SPAD moves by a few grid steps
def test_a_slow_spad_is_refused_by_its_own_rise():
    table, fits = loaded("own_rise")
    sized = {"gila_schmitt": committed("gila_schmitt")}
    sized["gila_hv"] = size.size_cell(TABLE["gila_hv"], table, fits, sized)
    sized["gila_control"] = committed("gila_control")
    with pytest.raises(GilaError, match=r"no size of gila_fe meets its targets: pulse\.quench_delay_ns is predicted "
                                        r"3\.\d+ ns at ss rvcr=10000 temp=125, over front_end\.quench_delay_max_ns = 3 ns; "
                                        r"the SPAD's own rise to the detection threshold .* rs_kohm = 2, .* takes about"):
        size.size_cell(TABLE["gila_fe"], table, fits, sized)


# THE COMMAND

def test_an_unmeetable_target_stops_make_size_and_writes_nothing(tmp_path):
    out = tmp_path / "design"
    shutil.copytree(ROOT / "design", out)
    before = {path.name: path.read_bytes() for path in out.iterdir()}
    done = subprocess.run([sys.executable, "-m", "gila", "size", str(REFUSED / "dead_time.toml"), "--fits", str(FITS),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 1
    assert "pulse.dead_time_ns is predicted" in done.stderr and "over front_end.dead_time_max_ns = 5 ns" in done.stderr
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before


# WIDE TRIGGERS
# The timing model follows any trigger that the Schmitt sizer writes; what stops the sizing is the circuit

WIDE = ROOT / "tests" / "cases" / "wide"
MODEL_FAULTS = ("could not follow", "took more than", "has not settled", "is read", "windows")


def front_end_from(name):
    table = spec.load(WIDE / f"{name}.toml", TABLE)
    fits = size.Fits(FITS, table["corners"])
    sized = {"gila_schmitt": design.load(WIDE / f"{name}.gila_schmitt.json")}
    for cell in ("gila_hv", "gila_control", "gila_fe"):
        sized[cell] = size.size_cell(TABLE[cell], table, fits, sized)
    return table, sized


def test_a_trigger_of_8_um_devices_for_a_tight_sigma_is_sized_through_the_front_end():
    table, sized = front_end_from("wide_sigma")
    assert {device["w"] for device in sized["gila_schmitt"]["devices"].values()} >= {8.0}
    rows = [row for row in sized["gila_fe"]["predictions"].values() if "pulse.quench_delay_ns" in row]
    assert len(rows) == 18
    assert max(row["pulse.quench_delay_ns"] for row in rows) <= table["front_end"]["quench_delay_max_ns"]
    assert max(row["pulse.dead_time_ns"] for row in rows) <= table["front_end"]["dead_time_max_ns"]


def test_a_slow_wide_hysteresis_trigger_is_refused_by_its_quench_delay():
    with pytest.raises(GilaError) as refused:
        front_end_from("wide_hysteresis")
    message = str(refused.value)
    assert re.match(r"no size of gila_fe meets its targets: pulse\.quench_delay_ns is predicted 3\.\d+ ns at \w+ "
                    r"rvcr=\d+ temp=-?\d+, over front_end\.quench_delay_max_ns = 3 ns", message)
    assert not any(words in message for words in MODEL_FAULTS)


def test_a_cell_is_sized_with_the_cells_it_comes_after_and_no_others():
    table = spec.load(ROOT / "specs" / "default.toml", TABLE)
    sized = size.size_all(table, size.Fits(FITS, table["corners"]), TABLE, ["gila_schmitt"])
    assert list(sized) == ["gila_schmitt"]
    with pytest.raises(GilaError, match="no cell gila_ldo in the cell table"):
        size.size_all(table, size.Fits(FITS, table["corners"]), TABLE, ["gila_ldo"])
