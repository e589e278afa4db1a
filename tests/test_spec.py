import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gila import cells, design, spec
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
DEFAULT = ROOT / "specs/default.toml"


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def test_default_loads():
    table = spec.load(DEFAULT)
    assert table["kit"] == "sky130" and table["schmitt"]["sigma_max_mv"] == 15


@pytest.mark.parametrize("old, new, key", [
    ("vdd = 1.8", "vdd = 2.5", "vdd"),
    ("vdd = 1.8", "vdd = \"high\"", "vdd"),
    ("sigma_max_mv = 15", "sigma_max_mv = 0.5", "schmitt.sigma_max_mv"),
    ("length_um = 0.5           # every device", "length_um = 0.1 # every device", "schmitt.length_um"),
    ("length_um = 0.5           # every thick", "length_um = 0.1 # every thick", "hv.length_um"),
    ("holdoff_min_ns = 5.0", "holdoff_min_ns = 0.5", "control.holdoff_min_ns"),
    ("rvcr_kohm = [10, 100]", "rvcr_kohm = [10, \"x\"]", "front_end.rvcr_kohm"),
    ("vex_v = 2.0", "vex_v = 3.5", "front_end"),
    ("corners = [\"tt\", \"ss\", \"ff\"]", "corners = [\"tt\", \"xx\"]", "corners"),
    ("temperatures = [-40, 27, 125]", "temperatures = []", "temperatures"),
    ("widths_um = [1.0, 2.0, 4.0]", "widths_um = [0.5, 1.0]", "widths_um"),
    ("hysteresis_margin = 1.5", "hysteresis_margin = 1.5\nextra = 1", "schmitt.extra"),
    ("kit = \"sky130\"", "kit = \"nokit\"", "nokit"),
])
def test_garbled_key_is_named(tmp_path, old, new, key):
    text = DEFAULT.read_text()
    assert text.count(old) == 1
    with pytest.raises(GilaError, match=key.replace(".", r"\.")):
        spec.load(write(tmp_path, text.replace(old, new)))


def test_sections_come_from_the_cell_table():
    table = cells.load()
    loaded = spec.load(DEFAULT, table)
    for cell in table.values():
        assert loaded[cell.section].keys() == cell.equations.SPEC.keys()
    with pytest.raises(GilaError, match="unknown key schmitt"):
        spec.load(DEFAULT, {})


def test_cross_key_check_names_the_section(tmp_path):
    text = DEFAULT.read_text().replace("widths_um = [1.0, 2.0, 4.0]", "widths_um = [0.5, 1.0]")
    with pytest.raises(GilaError, match=r"\[schmitt\] widths_um holds a width below width_min_um = 1\.0"):
        spec.load(write(tmp_path, text))


@pytest.mark.parametrize("key, message", [("sigma_max_mv", r"schmitt\.sigma_max_mv is missing"),
                                          ("rs_kohm", r"front_end\.rs_kohm is missing")])
def test_missing_key_is_named(tmp_path, key, message):
    text = "\n".join(line for line in DEFAULT.read_text().splitlines() if not line.startswith(key))
    with pytest.raises(GilaError, match=message):
        spec.load(write(tmp_path, text))


def test_not_toml(tmp_path):
    with pytest.raises(GilaError, match="not TOML"):
        spec.load(write(tmp_path, "kit = sky130 [[["))


def test_missing_file(tmp_path):
    with pytest.raises(GilaError, match="no such specification"):
        spec.load(tmp_path / "absent.toml")


def test_folder_as_specification_is_one_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "gila", "size", str(tmp_path), "--out", str(tmp_path / "design")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stderr == f"gila size: {tmp_path} is a folder, not a TOML file\n"
    assert not (tmp_path / "design").exists()


# DESIGN POINTS
def point():
    return json.loads((ROOT / "design/gila_schmitt.json").read_text())


@pytest.mark.parametrize("change, key", [
    (lambda p: p["devices"]["MN1"].pop("w"), "devices.MN1.w is missing"),
    (lambda p: p["devices"]["MN1"].update(w=0.001), "devices.MN1.w"),
    (lambda p: p["devices"]["MN1"].update(w=1.0003), "devices.MN1.w"),
    (lambda p: p["devices"]["MP2"].update(nf=0), "devices.MP2.nf"),
    (lambda p: p["devices"]["MP2"].update(model="nokit_nfet"), "devices.MP2.model"),
    (lambda p: p.pop("devices"), "key devices is missing"),
])
def test_garbled_design_point_is_named(tmp_path, change, key):
    changed = point()
    change(changed)
    path = tmp_path / "gila_schmitt.json"
    path.write_text(json.dumps(changed))
    with pytest.raises(GilaError, match=key.replace(".", r"\.")):
        design.load(path)


def test_design_point_not_json(tmp_path):
    path = tmp_path / "gila_schmitt.json"
    path.write_text("{\"cell\": ")
    with pytest.raises(GilaError, match="not JSON"):
        design.load(path)


# NOTHING WRITTEN ON A BAD SPECIFICATION
def test_size_writes_nothing_on_bad_spec(tmp_path, capsys):
    from gila.cli import main

    bad = write(tmp_path, DEFAULT.read_text().replace("vdd = 1.8", "vdd = 5.0"))
    out = tmp_path / "design"
    assert main(["size", str(bad), "--fits", str(tmp_path / "fits"), "--out", str(out)]) == 1
    assert "vdd = 5.0 is out of range" in capsys.readouterr().err
    assert not out.exists()


def test_size_writes_nothing_without_fits(tmp_path, capsys):
    from gila.cli import main

    out = tmp_path / "design"
    assert main(["size", str(DEFAULT), "--fits", str(tmp_path / "fits"), "--out", str(out)]) == 1
    assert "fit" in capsys.readouterr().err
    assert not out.exists()


# THE SPAD AND VCR BOX
# (key's line in the default, a value just inside, one just outside, what the refusal names, the VCR settings);
# the settings must lie within the reach, so a reach of 100 kOhm takes its own
SETTINGS = "rvcr_kohm = [10, 100]"
BOX = [
    ("cj_ff = 100", "cj_ff = 20", "cj_ff = 19.9", r"front_end\.cj_ff = 19\.9 is out of range 20 to 500 fF", SETTINGS),
    ("cj_ff = 100", "cj_ff = 500", "cj_ff = 500.1", r"front_end\.cj_ff = 500\.1 is out of range 20 to 500 fF", SETTINGS),
    ("rs_kohm = 1.0", "rs_kohm = 0.5", "rs_kohm = 0.49", r"front_end\.rs_kohm = 0\.49 is out of range 0\.5 to 5 kOhm", SETTINGS),
    ("rs_kohm = 1.0", "rs_kohm = 5.0", "rs_kohm = 5.01", r"front_end\.rs_kohm = 5\.01 is out of range 0\.5 to 5 kOhm", SETTINGS),
    ("vex_v = 2.0", "vex_v = 0.5", "vex_v = 0.49", r"front_end\.vex_v = 0\.49 is out of range 0\.5 to 5 V", SETTINGS),
    ("vex_v = 2.0", "vex_v = 2.8", "vex_v = 2.81", r"\[front_end\] vex_v = 2\.81 V is out of range: at most vddh_v - 0\.5 V = 2\.8 V", SETTINGS),
    ("r_min_max_kohm = 10", "r_min_max_kohm = 2", "r_min_max_kohm = 1.99",
     r"front_end\.r_min_max_kohm = 1\.99 is out of range 2 to 100 kOhm", SETTINGS),
    ("r_min_max_kohm = 10", "r_min_max_kohm = 100", "r_min_max_kohm = 100.1",
     r"front_end\.r_min_max_kohm = 100\.1 is out of range 2 to 100 kOhm", "rvcr_kohm = [100, 300]"),
]


@pytest.mark.parametrize("line, inside, outside, message, settings", BOX)
def test_each_limit_of_the_box_just_inside_and_just_outside(tmp_path, line, inside, outside, message, settings):
    text = DEFAULT.read_text()
    assert text.count(f"\n{line}") == 1
    base = text.replace(SETTINGS, settings)
    spec.load(write(tmp_path, base.replace(f"\n{line}", f"\n{inside}")))
    with pytest.raises(GilaError, match=message):
        spec.load(write(tmp_path, base.replace(f"\n{line}", f"\n{outside}")))


def test_a_setting_below_the_reach_is_refused(tmp_path):
    text = DEFAULT.read_text().replace("r_min_max_kohm = 10", "r_min_max_kohm = 20")
    with pytest.raises(GilaError, match=r"rvcr_kohm holds a setting below r_min_max_kohm = 20"):
        spec.load(write(tmp_path, text))

