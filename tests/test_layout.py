import json
import re
import shutil
from pathlib import Path

import pytest

from gila import layout
from gila.errors import GilaError
from gila.layout import schmitt

ROOT = Path(__file__).parent.parent
needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="Magic is not installed")


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design/gila_schmitt.json", tmp_path / "design")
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
    layout.write_script("gila_schmitt", tree)
    point = json.loads((tree / "design/gila_schmitt.json").read_text())
    drawn = drawn_sizes(tree)
    assert set(drawn) == set(point["devices"])
    for name, device in point["devices"].items():
        finger, length, fingers = drawn[name]
        assert (finger * fingers, length, fingers) == pytest.approx((device["w"], device["l"], device["nf"]))


@pytest.mark.parametrize("change, message", [
    (lambda devices: devices.pop("MN3"), r"devices\.MN3 is missing"),
    (lambda devices: devices["MP1"].pop("w"), r"devices\.MP1\.w is missing"),
    (lambda devices: devices["MP2"].update(w=1.05, nf=2), r"devices\.MP2\.w = 1\.05 um in 2 fingers is off"),
    (lambda devices: devices["MN2"].update(w=0.6, nf=2), r"devices\.MN2\.w = 0\.6 um in 2 fingers is below"),
    (lambda devices: devices["MN1"].update(model="sky130_fd_pr__nfet_g5v0d10v5"), r"devices\.MN1\.model"),
])
def test_bad_design_point_is_named(tree, change, message):
    edit(tree, change)
    with pytest.raises(GilaError, match=message):
        layout.write_script("gila_schmitt", tree)
    assert not (tree / "build/layout/gila_schmitt.tcl").exists()


def test_garbled_design_point(tree):
    (tree / "design/gila_schmitt.json").write_text('{"cell": "gila_schmitt", "devices": {"MP1": ')
    with pytest.raises(GilaError, match="not JSON"):
        layout.write_script("gila_schmitt", tree)


def test_feedback_gates_on_sources_still_route(tree, monkeypatch):
    nets = {name: dict(terminals) for name, terminals in schmitt.NETS.items()}
    nets["MP3"]["g"], nets["MN3"]["g"] = "pmid", "nmid"
    monkeypatch.setattr(schmitt, "NETS", nets)
    drawn = layout.write_script("gila_schmitt", tree)
    trunks = {net for layer, _, net in drawn.shapes if layer == "metal3"}
    assert {"pmid", "nmid"} <= trunks


def test_missing_magic(tree, monkeypatch):
    monkeypatch.setenv("PATH", str(tree))
    with pytest.raises(GilaError, match="magic is not on the PATH"):
        layout.draw("gila_schmitt", tree)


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
    layout.draw("gila_schmitt", tree)
    gds = (tree / "build/gds/gila_schmitt.gds").read_bytes()
    assert b"gila_schmitt" in gds and b"build/" not in gds
    mag = (tree / "build/mag/gila_schmitt.mag").read_text()
    for index, port in enumerate(schmitt.PORTS, start=1):
        assert re.search(rf"rlabel metal2 .* {port}\nport {index} ", mag)
