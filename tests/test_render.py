import dataclasses
import json
import re
import shutil
from pathlib import Path

import pytest

from gila import cells, render
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
SCHMITT = cells.get("gila_schmitt")


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design/gila_schmitt.json", tmp_path / "design")
    return tmp_path


def sizes(text):
    return {line.split()[0]: dict(re.findall(r"(\w+)=(\S+)", line)) for line in text.splitlines() if line.startswith("X")}


def test_netlist_carries_design_sizes(tree):
    point = json.loads((tree / "design/gila_schmitt.json").read_text())
    point["devices"]["MN1"].update(w=2.0, l=0.6, nf=2)
    point["devices"]["MP3"].update(w=1.5)
    (tree / "design/gila_schmitt.json").write_text(json.dumps(point))
    path = render.render(SCHMITT, tree)
    assert path == tree / "cells/gila_schmitt.spice"
    cards = sizes(path.read_text())
    assert cards["XMN1"]["W"] == "2" and cards["XMN1"]["L"] == "0.6" and cards["XMN1"]["nf"] == "2"
    assert cards["XMP3"]["W"] == "1.5"
    assert set(cards) == {f"X{name}" for name in point["devices"]}


def test_no_multiplier_on_own_subcircuits(tree):
    text = render.render(SCHMITT, tree).read_text()
    for line in text.splitlines():
        if re.match(r"(?i)x", line) and "sky130_fd_pr__" not in line:
            assert not re.search(r"(?i)\bm\s*=", line), line
        assert not re.search(r"(?i)\b(m|mult)\s*=", line), line


def test_missing_device_is_named(tree):
    point = json.loads((tree / "design/gila_schmitt.json").read_text())
    del point["devices"]["MN3"]
    (tree / "design/gila_schmitt.json").write_text(json.dumps(point))
    with pytest.raises(GilaError, match="devices.MN3 is missing"):
        render.render(SCHMITT, tree)
    assert not (tree / "cells/gila_schmitt.spice").exists()


def test_committed_netlist_is_rendered():
    point = json.loads((ROOT / "design/gila_schmitt.json").read_text())
    cards = sizes((ROOT / "cells/gila_schmitt.spice").read_text())
    for name, device in point["devices"].items():
        assert float(cards[f"X{name}"]["W"]) == device["w"] and float(cards[f"X{name}"]["L"]) == device["l"]


# TERMINAL NETS FROM THE TEMPLATE

def test_template_nets_are_read():
    found = render.nets(SCHMITT)
    assert found["MN3"] == {"d": "VDD", "g": "OUT", "s": "nmid", "b": "VSS"}
    assert found["MP1"] == {"d": "pmid", "g": "IN", "s": "VDD", "b": "VDD"}
    assert {terminals["b"] for name, terminals in found.items() if name.startswith("MN")} == {"VSS"}
    assert {terminals["b"] for name, terminals in found.items() if name.startswith("MP")} == {"VDD"}


def test_template_nets_refuse_a_wrong_or_missing_template(tmp_path):
    def cell(name):
        return dataclasses.replace(SCHMITT, name=name, template=tmp_path / f"{name}.spice.j2")

    with pytest.raises(GilaError, match="no template for cell no_such_cell"):
        render.nets(cell("no_such_cell"))
    (tmp_path / "mixed.spice.j2").write_text('XMN1 a b c d {{ device("MN2") }}\n')
    with pytest.raises(GilaError, match="instance XMN1 renders device MN2"):
        render.nets(cell("mixed"))
    (tmp_path / "empty.spice.j2").write_text("* nothing\n")
    with pytest.raises(GilaError, match="no device lines"):
        render.nets(cell("empty"))
