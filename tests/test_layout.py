import json
import re
import shutil
from pathlib import Path

import pytest

from gila import cells, design, layout, render
from gila.errors import GilaError
from gila.layout import magic, schmitt

ROOT = Path(__file__).parent.parent
SCHMITT = cells.get("gila_schmitt")
def needs_magic(test):
    """Runs Magic, so it fails where Magic is missing rather than being skipped."""
    return test


@pytest.fixture
def tree(tmp_path):
    for folder, name in (("design", "gila_schmitt.json"), ("cells", "gila_schmitt.spice")):
        (tmp_path / folder).mkdir()
        shutil.copy(ROOT / folder / name, tmp_path / folder)
    return tmp_path


def edit(tree, change):
    path = tree / "design/gila_schmitt.json"
    point = json.loads(path.read_text())
    change(point["devices"])
    path.write_text(json.dumps(point))


def drawn_sizes(tree):
    text = (tree / "build/layout/gila_schmitt.tcl").read_text()
    return {name: (float(w), float(l), int(nf))
            for name, w, l, nf in re.findall(r"^device (\w+) .*\{w (\S+) l (\S+) nf (\d+)", text, re.M)}


def test_script_carries_design_sizes(tree):
    def change(devices):
        devices["MN1"].update(w=2.0, l=0.6, nf=2)
        devices["MP3"].update(w=1.5, l=1.0)

    edit(tree, change)
    layout.write_script(SCHMITT, tree)
    point = json.loads((tree / "design/gila_schmitt.json").read_text())
    drawn = drawn_sizes(tree)
    assert set(drawn) == set(point["devices"])
    for name, device in point["devices"].items():
        finger, length, fingers = drawn[name]
        assert (finger * fingers, length, fingers) == pytest.approx((device["w"], device["l"], device["nf"]))


# rendered: the netlist is rendered afresh from the edited point, as make render does before make layout;
# otherwise the layout meets the committed netlist, which the edited point no longer matches.
@pytest.mark.parametrize("change, rendered, message", [
    (lambda devices: devices.pop("MN3"), False,
     r"differ in their devices \(only in the netlist: MN3; only in the design point: none\); run make render"),
    (lambda devices: devices["MP1"].pop("w"), False, r"devices\.MP1\.w is missing"),
    (lambda devices: devices["MP2"].update(w=1.05, nf=2), True, r"devices\.MP2\.w = 1\.05 um in 2 fingers is off"),
    (lambda devices: devices["MN2"].update(w=0.6, nf=2), False, r"devices\.MN2\.w = 0\.6 must be 0\.84 to 100 um"),
    (lambda devices: devices["MN1"].update(model="sky130_fd_pr__nfet_g5v0d10v5"), False,
     r"XMN1 is a sky130_fd_pr__nfet_01v8, the design point's a sky130_fd_pr__nfet_g5v0d10v5; run make render"),
    (lambda devices: devices["MN1"].update(model="sky130_fd_pr__nfet_g5v0d10v5"), True,
     r"MN1 is a thick-oxide device, which TwoRows does not draw"),
])
def test_bad_design_point_is_named(tree, change, rendered, message):
    edit(tree, change)
    if rendered:
        render.render(SCHMITT, tree)
    with pytest.raises(GilaError, match=message):
        layout.write_script(SCHMITT, tree)
    assert not (tree / "build/layout/gila_schmitt.tcl").exists()


def test_layout_module_names_a_missing_device(tree):
    point = design.load(tree / "design/gila_schmitt.json")
    nets = layout.nets(SCHMITT, point, tree)
    del point["devices"]["MN3"]
    with pytest.raises(GilaError, match=r"design/gila_schmitt\.json: devices\.MN3 is missing"):
        schmitt.draw(point, Path("design/gila_schmitt.json"), nets, SCHMITT.uses())


def test_garbled_design_point(tree):
    (tree / "design/gila_schmitt.json").write_text('{"cell": "gila_schmitt", "devices": {"MP1": ')
    with pytest.raises(GilaError, match="not JSON"):
        layout.write_script(SCHMITT, tree)


def test_missing_netlist(tree):
    (tree / "cells/gila_schmitt.spice").unlink()
    with pytest.raises(GilaError, match=r"gila_schmitt\.spice is missing; run make render"):
        layout.write_script(SCHMITT, tree)
    assert not (tree / "build/layout/gila_schmitt.tcl").exists()


# The feedback gates on their own sources, as the fault schmitt_feedback_short plants them in the template
def test_feedback_gates_on_sources_still_route(tree):
    path = tree / "cells/gila_schmitt.spice"
    text = path.read_text()
    for old, new in (("XMP3 VSS OUT pmid VDD", "XMP3 VSS pmid pmid VDD"), ("XMN3 VDD OUT nmid VSS", "XMN3 VDD nmid nmid VSS")):
        assert old in text
        text = text.replace(old, new)
    path.write_text(text)
    drawn = layout.write_script(SCHMITT, tree)
    trunks = {net for layer, _, net in drawn.shapes if layer == "metal3"}
    assert {"pmid", "nmid"} <= trunks
    gates = {device.name: device.nets["g"] for device in drawn.devices}
    assert gates["MP3"] == "pmid" and gates["MN3"] == "nmid"


def test_missing_magic(tree, monkeypatch):
    monkeypatch.setenv("PATH", str(tree))
    with pytest.raises(GilaError, match="magic is not on the PATH"):
        layout.draw(SCHMITT, tree)


@needs_magic
def test_failing_magic_run(tree):
    script = tree / "broken.tcl"
    script.write_text("cellname create broken\nload broken\nno_such_command\nputs done\nquit -noprompt\n")
    with pytest.raises(GilaError, match="magic failed"):
        layout.run_magic("broken.tcl", "build/broken.log", ["build/broken.gds"], "done", tree)
    assert (tree / "build/broken.log").read_text()


@needs_magic
def test_magic_run_without_gds(tree):
    (tree / "quiet.tcl").write_text("puts done\nquit -noprompt\n")
    with pytest.raises(GilaError, match="wrote no build/quiet.gds"):
        layout.run_magic("quiet.tcl", "build/quiet.log", ["build/quiet.gds"], "done", tree)


@needs_magic
def test_draw_writes_mag_and_gds(tree):
    layout.draw(SCHMITT, tree)
    gds = (tree / "build/gds/gila_schmitt.gds").read_bytes()
    assert b"gila_schmitt" in gds and b"build/" not in gds
    mag = (tree / "build/mag/gila_schmitt.mag").read_text()
    for index, port in enumerate(SCHMITT.ports, start=1):
        assert re.search(rf"rlabel metal2 .* {port}\nport {index} ", mag)


def test_model_without_a_layout_is_named():
    with pytest.raises(GilaError, match=r"MX\.model = sky130_fd_pr__nfet_05v0_nvt has no layout here \(known: .*nfet_g5v0d10v5"):
        magic.model_of("MX", "sky130_fd_pr__nfet_05v0_nvt")
