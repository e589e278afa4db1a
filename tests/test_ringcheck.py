import json
import random
from types import SimpleNamespace

import klayout.db as db
import pytest

from gila import cli, ringcheck
from gila.errors import GilaError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
THIN_NFET = "sky130_fd_pr__nfet_01v8"
HOLE = 1.5  # um, half the hole of a ring
TAP = 0.29  # um, ring width


# GDS WRITER
class Drawing:
    """A one-cell GDS in the layers and datatypes that Magic writes for sky130, drawn in um."""

    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*ringcheck.LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def frame(self, layer, x, y, inner, outer, gap=False):
        """Four touching boxes around (x, y); gap leaves the top of the right side open."""
        self.box(layer, x - outer, y - outer, x + outer, y - inner)
        self.box(layer, x - outer, y + inner, x + outer, y + outer)
        self.box(layer, x - outer, y - inner, x - inner, y + inner)
        self.box(layer, x + inner, y - inner, x + outer, y + (inner - 0.5 if gap else inner))

    def mos(self, x, y, kind="NMOS", thick=True, well=True):
        """A 1.00 x 0.50 um gate at (x, y), poly running up and down."""
        self.box("diff", x - 0.75, y - 0.5, x + 0.75, y + 0.5)
        self.box("poly", x - 0.25, y - 0.8, x + 0.25, y + 0.8)
        self.box("nsdm" if kind == "NMOS" else "psdm", x - 0.875, y - 0.625, x + 0.875, y + 0.625)
        if thick:
            self.box("hvi", x - 1.2, y - 1.2, x + 1.2, y + 1.2)
        if kind == "PMOS" and well:
            self.box("nwell", x - 1.1, y - 0.9, x + 1.1, y + 0.9)

    def ring(self, x, y, kind="p+", gap=False, missing=None, well=False):
        """A tap ring around (x, y), its implant, li1 all round, and one contact on the bottom side."""
        self.frame("tap", x, y, HOLE, HOLE + TAP, gap)
        self.frame("psdm" if kind == "p+" else "nsdm", x, y, HOLE - 0.125, HOLE + TAP + 0.125, gap)
        self.frame("li1", x, y, HOLE + 0.03, HOLE + TAP - 0.03)
        contact = (x - 0.085, y - HOLE - 0.23, x + 0.085, y - HOLE - 0.06)
        for layer in ("licon", "mcon"):
            if layer != missing:
                self.box(layer, *contact)
        if missing != "met1":
            self.box("met1", x - 1.0, y - HOLE - TAP + 0.03, x + 1.0, y - HOLE - 0.03)
        if well:
            self.box("nwell", x - 2.2, y - 2.2, x + 2.2, y + 2.2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def names_file(path, devices, cell="top"):
    """A devices file with a 2 x 2 um box around each device's gate centre."""
    entries = {name: {"model": model, "box": [x - 1, y - 1, x + 1, y + 1]} for name, (model, x, y) in devices.items()}
    path.write_text(json.dumps({"cell": cell, "devices": entries}))
    return path


def lines(found):
    return [device.line() for device in found]


# PASSING RINGS
def test_nmos_in_a_contacted_p_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.mos(3.2, 1.05)
    drawing.ring(3.2, 1.05)
    assert lines(ringcheck.check(drawing.write(tmp_path / "top.gds"))) == \
        ["ring ok: thick NMOS 1.00x0.50 at 3.20 1.05 (p+ ring)"]


def test_pmos_in_its_well_with_a_contacted_n_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0, "PMOS")
    drawing.ring(0, 0, "n+", well=True)
    assert lines(ringcheck.check(drawing.write(tmp_path / "top.gds"))) == \
        ["ring ok: thick PMOS 1.00x0.50 at 0.00 0.00 (n+ ring)"]


def test_the_device_name_comes_from_the_names_file(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.ring(0, 0)
    names = names_file(tmp_path / "top.devices.json", {"MR": (NFET, 0, 0)})
    assert lines(ringcheck.check(drawing.write(tmp_path / "top.gds"), names)) == ["ring ok: MR at 0.00 0.00 (p+ ring)"]


def test_the_fingers_of_a_named_device_are_judged_together(tmp_path):
    drawing = Drawing()
    for x in (-0.8, 0.8):
        drawing.box("poly", x - 0.25, -0.8, x + 0.25, 0.8)
    drawing.box("diff", -1.3, -0.5, 1.3, 0.5)
    drawing.box("nsdm", -1.425, -0.625, 1.425, 0.625)
    drawing.box("hvi", -1.5, -1.2, 1.5, 1.2)
    drawing.ring(0, 0)
    names = names_file(tmp_path / "top.devices.json", {"MR": (NFET, 0, 0)})
    found = ringcheck.check(drawing.write(tmp_path / "top.gds"), names)
    assert lines(found) == ["ring ok: MR at 0.00 0.00 (p+ ring)"]
    assert found[0].fingers.count() == 2


# FAILING RINGS
@pytest.mark.parametrize("kind, ring, well, reason", [
    ("NMOS", {"gap": True}, False, "no closed tap ring"),
    ("PMOS", {"kind": "n+", "gap": True}, True, "no closed tap ring"),
    ("NMOS", {"kind": "n+"}, False, "wrong kind of ring (n+ where p+ is needed)"),
    ("PMOS", {"kind": "p+"}, True, "wrong kind of ring (p+ where n+ is needed)"),
    ("NMOS", {"missing": "licon"}, False, "the ring has no contact to metal 1"),
    ("NMOS", {"missing": "mcon"}, False, "the ring has no contact to metal 1"),
    ("NMOS", {"missing": "met1"}, False, "the ring has no contact to metal 1"),
    ("PMOS", {"kind": "n+", "missing": "licon"}, True, "the ring has no contact to metal 1"),
    ("PMOS", {"kind": "n+"}, False, "the n+ ring is outside the device's n-well"),
])
def test_a_bad_ring_fails_naming_the_device(tmp_path, kind, ring, well, reason):
    drawing = Drawing()
    drawing.mos(0, 0, kind)
    drawing.ring(0, 0, well=well, **ring)
    names = names_file(tmp_path / "top.devices.json", {"MQ": (NFET if kind == "NMOS" else PFET, 0, 0)})
    assert lines(ringcheck.check(drawing.write(tmp_path / "top.gds"), names)) == \
        [f"guard ring missing: MQ at 0.00 0.00: {reason}"]


def test_contact_chain_must_run_through_one_li1_shape(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.frame("tap", 0, 0, HOLE, HOLE + TAP)
    drawing.frame("psdm", 0, 0, HOLE - 0.125, HOLE + TAP + 0.125)
    drawing.box("li1", -1.0, -HOLE - TAP + 0.03, 1.0, -HOLE - 0.03)
    drawing.box("li1", -1.0, HOLE + 0.03, 1.0, HOLE + TAP - 0.03)
    drawing.box("licon", -0.085, -HOLE - 0.23, 0.085, -HOLE - 0.06)
    drawing.box("mcon", -0.085, HOLE + 0.06, 0.085, HOLE + 0.23)
    drawing.box("met1", -1.0, -HOLE - TAP, 1.0, HOLE + TAP)
    found = ringcheck.check(drawing.write(tmp_path / "top.gds"))
    assert found[0].reason == "the ring has no contact to metal 1"


def test_a_pmos_outside_any_well_fails(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0, "PMOS", well=False)
    drawing.ring(0, 0, "n+")
    assert ringcheck.check(drawing.write(tmp_path / "top.gds"))[0].reason == "the device lies in no n-well"


# Both implants over a gate or a ring decide nothing, so neither passes
def test_a_gate_under_both_implants_fails(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.box("psdm", -0.875, -0.625, 0.875, 0.625)
    drawing.ring(0, 0)
    found = ringcheck.check(drawing.write(tmp_path / "both.gds"))
    assert lines(found) == ["guard ring missing: thick gate 1.00x0.50 at 0.00 0.00: neither nsdm nor psdm alone covers the gate"]


def test_a_ring_under_both_implants_fails(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.ring(0, 0)
    drawing.frame("nsdm", 0, 0, HOLE - 0.125, HOLE + TAP + 0.125)
    found = ringcheck.check(drawing.write(tmp_path / "both.gds"))
    assert lines(found) == ["guard ring missing: thick NMOS 1.00x0.50 at 0.00 0.00: wrong kind of ring (partly implanted where p+ is needed)"]


# TWO DEVICES
@pytest.mark.parametrize("named", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("bare", ["MA", "MB"])
def test_the_device_without_a_ring_is_named(tmp_path, bare, reverse, named):
    places = {"MA": (0.0, 0.0), "MB": (6.0, 0.0)}
    drawing = Drawing()
    for name in sorted(places, reverse=reverse):
        drawing.mos(*places[name])
        if name != bare:
            drawing.ring(*places[name])
    names = names_file(tmp_path / "top.devices.json", {name: (NFET, *place) for name, place in places.items()}) if named else None
    found = ringcheck.check(drawing.write(tmp_path / "top.gds"), names)

    x, y = places[bare]
    label = bare if named else "thick NMOS 1.00x0.50"
    assert [device.line() for device in found if device.reason] == \
        [f"guard ring missing: {label} at {x:.2f} {y:.2f}: no closed tap ring"]
    assert len(found) == 2


def test_one_ring_around_two_devices_serves_both(tmp_path):
    drawing = Drawing()
    drawing.mos(-0.6, 0)
    drawing.mos(0.6, 0)
    drawing.ring(0, 0)
    found = ringcheck.check(drawing.write(tmp_path / "top.gds"))
    assert [device.ring for device in found] == ["p+", "p+"]


# THIN DEVICES
def test_a_thin_device_is_not_checked(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.ring(0, 0)
    drawing.mos(6, 0, thick=False)
    names = names_file(tmp_path / "top.devices.json", {"MR": (NFET, 0, 0), "MT": (THIN_NFET, 6, 0)})
    assert lines(ringcheck.check(drawing.write(tmp_path / "top.gds"), names)) == ["ring ok: MR at 0.00 0.00 (p+ ring)"]


def test_only_thin_devices_fail(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0, thick=False)
    with pytest.raises(GilaError, match="no thick-oxide transistor"):
        ringcheck.check(drawing.write(tmp_path / "top.gds"))


# FILES THAT CANNOT BE CHECKED
def test_missing_gds_fails(tmp_path):
    with pytest.raises(GilaError, match="no such GDS file"):
        ringcheck.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "top.gds"
    path.write_bytes(random.Random(7).randbytes(400))
    with pytest.raises(GilaError, match="not a GDS file"):
        ringcheck.check(path)


def test_truncated_gds_fails(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    whole = drawing.write(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "top.gds").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(GilaError, match="unreadable GDS"):
        ringcheck.check(tmp_path / "top.gds")


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "top.gds"))
    with pytest.raises(GilaError, match="no top cell"):
        ringcheck.check(tmp_path / "top.gds")


def test_several_top_cells_need_a_name(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.ring(0, 0)
    drawing.layout.create_cell("other")
    path = drawing.write(tmp_path / "top.gds")
    with pytest.raises(GilaError, match="2 top cells"):
        ringcheck.check(path)
    assert ringcheck.check(path, cell="top")[0].ring == "p+"
    with pytest.raises(GilaError, match="no cell absent"):
        ringcheck.check(path, cell="absent")


# NAMES FILES
@pytest.fixture
def ringed(tmp_path):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.ring(0, 0)
    return drawing.write(tmp_path / "top.gds")


def test_missing_names_file_fails(ringed, tmp_path):
    with pytest.raises(GilaError, match="no such names file"):
        ringcheck.check(ringed, tmp_path / "none.json")


def test_garbled_names_file_fails(ringed, tmp_path):
    path = tmp_path / "top.devices.json"
    path.write_text('{"cell": "top", "devices": {"MR": ')
    with pytest.raises(GilaError, match="not JSON"):
        ringcheck.check(ringed, path)


def test_names_file_without_boxes_fails(ringed, tmp_path):
    path = tmp_path / "top.devices.json"
    path.write_text(json.dumps({"cell": "top", "devices": {"MR": {"model": NFET, "box": [0, 0, 1]}}}))
    with pytest.raises(GilaError, match=r"devices.MR.box must be"):
        ringcheck.check(ringed, path)


def test_names_file_naming_an_absent_device_fails(ringed, tmp_path):
    names = names_file(tmp_path / "top.devices.json", {"MR": (NFET, 0, 0), "MS": (NFET, 10, 10)})
    with pytest.raises(GilaError, match="box of MS"):
        ringcheck.check(ringed, names)


def test_names_file_of_another_cell_fails(ringed, tmp_path):
    names = names_file(tmp_path / "top.devices.json", {"MR": (NFET, 0, 0)}, cell="gila_hv")
    with pytest.raises(GilaError, match="cell gila_hv"):
        ringcheck.check(ringed, names)


def test_names_file_with_the_wrong_polarity_fails(ringed, tmp_path):
    names = names_file(tmp_path / "top.devices.json", {"MR": (PFET, 0, 0)})
    with pytest.raises(GilaError, match="its gate is NMOS"):
        ringcheck.check(ringed, names)


def test_names_file_giving_a_thick_gate_a_thin_model_fails(ringed, tmp_path):
    names = names_file(tmp_path / "top.devices.json", {"MR": (THIN_NFET, 0, 0)})
    with pytest.raises(GilaError, match="MR is a thin-oxide"):
        ringcheck.check(ringed, names)


# COMMAND LINE
def test_command_line_status_and_lines(tmp_path, capsys):
    drawing = Drawing()
    drawing.mos(0, 0)
    drawing.ring(0, 0)
    clean = drawing.write(tmp_path / "clean.gds")
    drawing.mos(6, 0)
    bad = drawing.write(tmp_path / "bad.gds")

    assert cli.main(["ringcheck", str(clean)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["ring ok: thick NMOS 1.00x0.50 at 0.00 0.00 (p+ ring)",
                   f"{clean}: 0 of 1 thick-oxide devices without a good ring"]
    assert not any("guard ring missing" in line for line in out)

    names = names_file(tmp_path / "bad.devices.json", {"MA": (NFET, 0, 0), "MB": (NFET, 6, 0)})
    assert cli.main(["ringcheck", str(bad), "--names", str(names)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == ["ring ok: MA at 0.00 0.00 (p+ ring)",
                   "guard ring missing: MB at 6.00 0.00: no closed tap ring",
                   f"{bad}: 1 of 2 thick-oxide devices without a good ring"]


def test_command_line_errors_are_one_line(tmp_path, capsys):
    assert cli.main(["ringcheck", str(tmp_path / "none.gds")]) == 1
    assert capsys.readouterr().err.strip() == f"gila ringcheck: {tmp_path / 'none.gds'}: no such GDS file"
    assert cli.main(["ringcheck", "a.gds", "b.gds", "--names", "a.json"]) == 1
    assert "2 GDS files but 1 names files" in capsys.readouterr().err


# CELL TABLE
def cell_table(tmp_path, monkeypatch, models):
    """A cell table of one cell per entry of models, each with a layout module unless its models are None."""
    table = {}
    (tmp_path / "design").mkdir()
    for name, listed in models.items():
        point = tmp_path / "design" / f"{name}.json"
        devices = {f"M{index}": {"model": model, "w": 1.0, "l": 0.5, "nf": 1} for index, model in enumerate(listed or [NFET])}
        point.write_text(json.dumps({"cell": name, "devices": devices}))
        table[name] = SimpleNamespace(name=name, layout_module="gila.layout.x" if listed else "",
                                      design=lambda root=".", point=point: point)
    monkeypatch.setattr(ringcheck.cells, "load", lambda: table)


def test_cell_table_gives_the_thick_cells_with_a_layout(tmp_path, monkeypatch):
    cell_table(tmp_path, monkeypatch, {"thin": [THIN_NFET], "unlaid": None, "hv": [THIN_NFET, PFET]})
    (tmp_path / "build/layout").mkdir(parents=True)
    (tmp_path / "build/layout/hv.devices.json").write_text("{}")
    assert ringcheck.targets(tmp_path) == [(tmp_path / "build/gds/hv.gds", tmp_path / "build/layout/hv.devices.json", "hv")]


def test_cell_table_without_thick_layouts_fails(tmp_path, monkeypatch):
    cell_table(tmp_path, monkeypatch, {"thin": [THIN_NFET], "unlaid": None})
    with pytest.raises(GilaError, match="no cell with thick-oxide devices has a layout"):
        ringcheck.targets(tmp_path)


def test_cell_table_run_fails_on_a_missing_gds(tmp_path, monkeypatch, capsys):
    cell_table(tmp_path, monkeypatch, {"hv": [NFET]})
    monkeypatch.chdir(tmp_path)
    assert cli.main(["ringcheck"]) == 1
    assert "build/gds/hv.gds: no such GDS file" in capsys.readouterr().err
