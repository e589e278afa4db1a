import json
import re
import shutil
from pathlib import Path

import pytest

from gila import cells, layout, ringcheck
from gila.errors import GilaError
from gila.layout.magic import RING_TO_RING, RING_WELL

ROOT = Path(__file__).parent.parent
HV = cells.get("gila_hv")


@pytest.fixture
def tree(tmp_path):
    for folder, name in (("design", "gila_hv.json"), ("cells", "gila_hv.spice")):
        (tmp_path / folder).mkdir()
        shutil.copy(ROOT / folder / name, tmp_path / folder)
    return tmp_path


def edit_netlist(tree, old, new):
    path = tree / "cells/gila_hv.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# DRAWN FROM THE DESIGN POINT
def test_every_device_is_drawn_at_its_size(tree):
    drawn = layout.write_script(HV, tree)
    point = json.loads((tree / "design/gila_hv.json").read_text())
    script = (tree / "build/layout/gila_hv.tcl").read_text()
    found = {name: (float(w), float(l), int(nf)) for name, w, l, nf in
             re.findall(r"^device (\w+) .*\{w (\S+) l (\S+) nf (\d+)", script, re.M)}
    assert set(found) == set(point["devices"]) == {device.name for device in drawn.devices}
    for name, device in point["devices"].items():
        assert found[name] == pytest.approx((device["w"], device["l"], device["nf"]))


def test_each_device_sits_in_the_ring_of_its_kind(tree):
    drawn = layout.write_script(HV, tree)
    assert sorted((ring.polarity, ring.net) for ring in drawn.rings) == [("n", "VDDH"), ("p", "VSS")]
    for device in drawn.devices:
        holding = [ring for ring in drawn.rings if ring.hole.covers(device.diffusion)]
        assert [ring.polarity for ring in holding] == ["n" if device.model.polarity == "p" else "p"], device.name
        assert device.diffusion.gap(holding[0].hole.grown(-device.model.tap_clearance)) <= 0
    upper, lower = sorted(drawn.rings, key=lambda ring: -ring.outer.top)
    assert lower.outer.gap(upper.outer) >= RING_TO_RING
    wells = [box for layer, box, _ in drawn.shapes if layer == "nwell"]
    assert upper.outer.grown(RING_WELL) in wells


def test_ring_nets_are_labelled_on_their_straps(tree):
    drawn = layout.write_script(HV, tree)
    labels = {name: (layer, box) for name, layer, box, _, _ in drawn.ports}
    assert set(labels) == set(HV.ports)
    for ring in drawn.rings:
        layer, box = labels[ring.net]
        assert layer == "metal1" and box in (ring.strap("top"), ring.strap("bottom"))


# REFUSED
@pytest.mark.parametrize("old, new, message", [
    ("XMR ANODE RCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5", "XMR ANODE RCH VSS VSS sky130_fd_pr__nfet_01v8",
     "MR is a thin-oxide device, which RingedRows does not draw"),
    ("XMS QS QN VDDH VDDH", "XMS QS QN VDDH ANODE", "share a ring but not a bulk net"),
    ("XMSP QS QN VSS VSS", "XMSP QS VSS VSS VSS", "a gate on VSS, the net of a ring, is not routed here"),
])
def test_what_the_rings_cannot_hold_is_named(tree, old, new, message):
    edit_netlist(tree, old, new)
    if "01v8" in new:
        point = json.loads((tree / "design/gila_hv.json").read_text())
        point["devices"]["MR"]["model"] = "sky130_fd_pr__nfet_01v8"
        (tree / "design/gila_hv.json").write_text(json.dumps(point))
    with pytest.raises(GilaError, match=message):
        layout.write_script(HV, tree)
    assert not (tree / "build/layout/gila_hv.tcl").exists()


def test_a_device_that_no_floorplan_places_is_named(tree):
    edit_netlist(tree, ".ends", "XMX QS QN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1\n.ends")
    point = json.loads((tree / "design/gila_hv.json").read_text())
    point["devices"]["MX"] = {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "nf": 1}
    (tree / "design/gila_hv.json").write_text(json.dumps(point))
    with pytest.raises(GilaError, match="the floorplans of gila_hv do not place MX"):
        layout.write_script(HV, tree)


# MAGIC AND THE RING CHECK
# The writer's own account of which ring holds each device, against what the ring check reads from the GDS
# that Magic wrote.
def test_ring_check_agrees_with_the_writer(tree):
    drawn = layout.draw(HV, tree)
    found = ringcheck.check(tree / "build/gds/gila_hv.gds", tree / "build/layout/gila_hv.devices.json")
    expected = {}
    for device in drawn.devices:
        ring = next(ring for ring in drawn.rings if ring.hole.covers(device.diffusion))
        expected[device.name] = f"{ring.polarity}+"
    assert {device.name: device.ring for device in found} == expected
    assert not any(device.reason for device in found)
