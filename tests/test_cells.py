import dataclasses
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gila import cells, design, layout, netlist, points, render, size, spec
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
DESCRIPTOR = ROOT / "gila/cells/gila_schmitt.toml"
FAULT = ROOT / "tests/faults/schmitt_feedback_short.patch"
FITS = ROOT / "tests/cases/fit"
TOY = ROOT / "tests/cases/toy"
TOY_SPEC = TOY / "specs/inverter.toml"
SCHMITT = cells.get("gila_schmitt")
RELATIVE = re.compile(r'"(\.\./[^"]+)"')
def needs_magic(test):
    """Runs Magic, so it fails where Magic is missing rather than being skipped."""
    return test


# BROKEN DESCRIPTORS

def descriptor(folder, edits=()):
    """gila_schmitt's descriptor written into folder, with its paths made absolute and each (old, new) replaced once."""
    text = RELATIVE.sub(lambda match: f'"{(DESCRIPTOR.parent / match[1]).resolve()}"', DESCRIPTOR.read_text())
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / "gila_schmitt.toml"
    path.write_text(text)
    return path


def test_copied_descriptor_reads_as_the_original(tmp_path):
    path = descriptor(tmp_path)
    assert cells.read(path) == dataclasses.replace(SCHMITT, source=path)


ABSENT_TEMPLATE = str(SCHMITT.template.with_name("gila_absent.spice.j2"))
ABSENT_DECK = str(ROOT / "benches/absent.sp")


@pytest.mark.parametrize("edits, message", [
    ([('section = "schmitt"\n', "")], "field section is missing"),
    ([('section = "schmitt"\n', 'section = "schmitt"\ncolour = "red"\n')], "unknown field colour"),
    ([(str(SCHMITT.template), ABSENT_TEMPLATE)], f"field template = '{re.escape(ABSENT_TEMPLATE)}': no such file"),
    ([('IN = "input"\nOUT = "output"\n', 'OUT = "output"\nIN = "input"\n')],
     "field ports lists OUT IN VDD VSS, the template's subcircuit IN OUT VDD VSS"),
    ([('VSS = "ground"\n', "")], "field ports lists IN OUT VDD, the template's subcircuit IN OUT VDD VSS"),
    ([(str(SCHMITT.benches["hyst"]), ABSENT_DECK)], f"field benches.hyst = '{re.escape(ABSENT_DECK)}' is not a deck"),
    ([('"hyst.v_hl_mv",\n', '"hyst.v_hl_mv",\n    "hyst.v_mid_mv",\n')],
     "field figures holds hyst.v_mid_mv, but bench hyst prints no v_mid_mv"),
    ([('"hyst.v_hl_mv",\n', '"hyst.v_hl_mv",\n    "pulse.v_hl_mv",\n')],
     "field figures holds pulse.v_hl_mv, but pulse is not in field benches"),
    ([('"hyst.v_hl_mv",\n', '"hyst.v_hl_mv",\n    "hyst.v_hl_mv/median",\n')],
     "field figures holds hyst.v_hl_mv/median, whose statistic is not one of sigma"),
], ids=["missing field", "unknown field", "absent template", "ports reordered", "port dropped", "absent deck",
        "figure not printed", "bench not listed", "unknown statistic"])
def test_broken_descriptor_names_cell_and_field(tmp_path, edits, message):
    path = descriptor(tmp_path, edits)
    with pytest.raises(GilaError, match=rf"^cell gila_schmitt \({re.escape(str(path))}\): {message}"):
        cells.read(path)
    with pytest.raises(GilaError, match=rf"^cell gila_schmitt \(.*\): {message}"):
        cells.load(tmp_path)


def twin(folder, figures, deck):
    """A second cell beside gila_schmitt, with its own template and section."""
    template = folder / "gila_twin.spice.j2"
    template.write_text(SCHMITT.template.read_text().replace(".subckt gila_schmitt", ".subckt gila_twin"))
    (folder / "gila_twin.toml").write_text(
        f'cell = "gila_twin"\nabout = "twin"\nsection = "twin"\nequations = "gila.equations.schmitt"\n'
        f'template = "{template}"\nlayout = ""\nfigures = {figures}\n\n'
        f'[ports]\nIN = "input"\nOUT = "output"\nVDD = "power"\nVSS = "ground"\n\n[benches]\nhyst = "{deck}"\n')


def test_one_figure_in_two_cells_fails(tmp_path):
    descriptor(tmp_path)
    twin(tmp_path, '["hyst.v_hl_mv"]', SCHMITT.benches["hyst"])
    with pytest.raises(GilaError, match="cells gila_schmitt and gila_twin both predict hyst.v_hl_mv"):
        cells.load(tmp_path)


def test_one_bench_name_with_two_decks_fails(tmp_path):
    descriptor(tmp_path)
    shutil.copy(SCHMITT.benches["hyst"], tmp_path / "hyst.sp")
    twin(tmp_path, "[]", tmp_path / "hyst.sp")
    with pytest.raises(GilaError, match="cell gila_twin: bench hyst is .*/hyst.sp, another cell's is .*/benches/hyst.sp"):
        cells.load(tmp_path)


# TERMINAL NETS

def test_layout_and_template_nets_agree():
    point = design.load(SCHMITT.design(ROOT))
    drawn = layout.nets(SCHMITT, point, ROOT)
    assert sorted(drawn) == sorted(point["devices"]) == ["MN1", "MN2", "MN3", "MP1", "MP2", "MP3"]
    assert drawn == render.nets(SCHMITT)


def fault_template(folder):
    """The template with the planted fault schmitt_feedback_short applied, as signoff applies it to a copy."""
    touched = re.findall(r"^\+\+\+ b/(\S+)", FAULT.read_text(), re.MULTILINE)
    assert touched == ["gila/templates/gila_schmitt.spice.j2"], "the fault must be written once, in the template"
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    copy = folder / touched[0]
    copy.parent.mkdir(parents=True)
    shutil.copy(SCHMITT.template, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(FAULT)], check=True, timeout=60)
    return copy


def test_layout_follows_a_reconnected_template(tmp_path):
    cell = dataclasses.replace(SCHMITT, template=fault_template(tmp_path / "source"))
    changed = render.nets(cell)
    assert changed != render.nets(SCHMITT)
    assert changed["MP3"]["g"] == "pmid" and changed["MN3"]["g"] == "nmid"

    (tmp_path / "design").mkdir()
    shutil.copy(SCHMITT.design(ROOT), tmp_path / "design")
    render.render(cell, tmp_path)
    point = design.load(cell.design(tmp_path))
    assert layout.nets(cell, point, tmp_path) == changed
    drawn = layout.write_script(cell, tmp_path)
    assert {device.name: device.nets for device in drawn.devices} == changed


# BENCH DECKS

def test_bench_decks_are_the_signoff_decks():
    entries = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/gila.toml").read_text())["bench"]}
    checked = 0
    for cell in cells.load().values():
        for name, deck in cell.benches.items():
            assert name in entries, f"{cell.name}: bench {name} has no [[bench]] in signoff/gila.toml"
            assert deck == (ROOT / entries[name]["deck"]).resolve()
            assert cell.name in entries[name]["cell"]
            checked += 1
    assert checked


# SIZING TARGETS AGAINST THE TABLE

def row_figure(row):
    return f"{row['figure']}/{row['statistic']}" if "statistic" in row else row["figure"]


def holds(value, row):
    """Whether a sizing target is at least as tight as a row of the table: at or above its min, at or below its max."""
    if "min" not in row and "max" not in row:
        raise ValueError(f"row {row.get('name')} has neither min nor max")
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


@pytest.mark.parametrize("value, row, expected", [
    (150.0, {"min": 150}, True),
    (150.1, {"min": 150}, True),
    (149.9, {"min": 150}, False),
    (20.0, {"max": 20}, True),
    (19.9, {"max": 20}, True),
    (20.1, {"max": 20}, False),
])
def test_holds_either_side_of_a_limit(value, row, expected):
    assert holds(value, row) is expected


def test_row_without_a_limit_is_not_compared():
    with pytest.raises(ValueError, match="row area has neither min nor max"):
        holds(1.0, {"name": "area", "figure": "gila_fe.area_um2"})


def test_sizing_targets_are_as_tight_as_the_table():
    default = spec.load(ROOT / "specs/default.toml")
    rows = tomllib.loads((ROOT / "signoff/gila.limits.toml").read_text())["spec"]
    checked = 0
    for cell in cells.load().values():
        for key, figures in cell.targets.items():
            value = default[cell.section][key]
            for figure in figures:
                matching = [row for row in rows if row_figure(row) == figure]
                assert matching, f"{cell.name}: targets.{key} lists {figure}, which no row of the table holds"
                for row in matching:
                    assert holds(value, row), f"{cell.section}.{key} = {value} is looser than the row {row['name']}"
                    checked += 1
    assert checked


# A TOY CELL OF OUR OWN

@pytest.fixture
def toy(monkeypatch):
    monkeypatch.syspath_prepend(str(TOY))
    return cells.load(TOY)


def sized(toy, changes=None):
    table = spec.load(TOY_SPEC, toy)
    table["inverter"] |= changes or {}
    return table, size.size_cell(toy["gila_inverter"], table, size.Fits(FITS, table["corners"]))


def test_toy_spec_takes_its_keys_from_the_toy_equations(toy, tmp_path):
    text = TOY_SPEC.read_text()
    assert "width_p_um = 2.0\n" in text
    path = tmp_path / "inverter.toml"
    path.write_text(text.replace("width_p_um = 2.0\n", ""))
    with pytest.raises(GilaError, match=r"inverter\.width_p_um is missing"):
        spec.load(path, toy)
    with pytest.raises(GilaError, match="unknown key inverter"):
        spec.load(TOY_SPEC)


def test_toy_cell_is_sized_from_its_section(toy):
    table, point = sized(toy)
    assert point["cell"] == "gila_inverter" and point["vdd"] == table["vdd"]
    assert {name: (device["w"], device["nf"]) for name, device in point["devices"].items()} == {"MN": (1.0, 1), "MP": (2.0, 1)}
    assert set(point["predictions"]) == {points.name(corner, {"temp": temp})
                                         for corner in table["corners"] for temp in table["temperatures"]}
    for row in point["predictions"].values():
        assert list(row) == ["transfer.v_switch_mv"] and 0 < row["transfer.v_switch_mv"] < 1000 * table["vdd"]

    # A wider PMOS pulls the threshold up at every point
    _, wider = sized(toy, {"width_p_um": 4.0})
    for name, row in point["predictions"].items():
        assert wider["predictions"][name]["transfer.v_switch_mv"] > row["transfer.v_switch_mv"]


def test_toy_cell_is_rendered_and_laid_out(toy, tmp_path):
    cell = toy["gila_inverter"]
    _, point = sized(toy)
    design.save(cell.design(tmp_path), point)
    path = render.render(cell, tmp_path)
    assert path == tmp_path / "cells/gila_inverter.spice"
    ports, found = netlist.read(path, cell.name)
    assert ports == list(cell.ports) == ["IN", "OUT", "VDD", "VSS"]
    assert {name: {key: device[key] for key in netlist.TERMINALS} for name, device in found.items()} == render.nets(cell)
    assert {name: device["model"] for name, device in found.items()} == {"MN": "sky130_fd_pr__nfet_01v8",
                                                                        "MP": "sky130_fd_pr__pfet_01v8"}

    drawn = layout.write_script(cell, tmp_path)
    assert {device.name: device.nets for device in drawn.devices} == render.nets(cell)
    script = (tmp_path / "build/layout/gila_inverter.tcl").read_text()
    assert sorted(re.findall(r"^device (\w+) ", script, re.MULTILINE)) == ["MN", "MP"]
    assert [name for name, *_ in drawn.ports] == list(cell.ports)

    # Nothing of the toy outside its own folder and tmp_path
    assert "gila_inverter" not in cells.load()
    for where in ("design/gila_inverter.json", "cells/gila_inverter.spice", "build/layout/gila_inverter.tcl"):
        assert not (ROOT / where).exists()


@needs_magic
def test_toy_cell_is_drawn(toy, tmp_path):
    cell = toy["gila_inverter"]
    _, point = sized(toy)
    design.save(cell.design(tmp_path), point)
    render.render(cell, tmp_path)
    layout.draw(cell, tmp_path)
    assert b"gila_inverter" in (tmp_path / "build/gds/gila_inverter.gds").read_bytes()
    mag = (tmp_path / "build/mag/gila_inverter.mag").read_text()
    for index, port in enumerate(cell.ports, start=1):
        assert re.search(rf"rlabel metal2 .* {port}\nport {index} ", mag)
