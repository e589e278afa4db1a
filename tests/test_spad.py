import argparse
import re
import shutil
from pathlib import Path

import pytest

from gila import render, sim, spad, tomlfile
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
TYPICAL = {corner["name"]: corner["params"] for corner in tomlfile.read(ROOT / spad.TABLE, "no table")["corner"]}["tt"]
VBD, VEX, CJ, RS = (TYPICAL[name] for name in ("vbd", "vex", "cj", "rs"))
EVENT = "Vev ev 0 pulse(0 1 1n 20p 20p 200p)\n"  # one event at 1 ns


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    root = tmp_path_factory.mktemp("spad")
    (root / "signoff").mkdir()
    shutil.copy(ROOT / spad.TABLE, root / spad.TABLE)
    return spad.render(root)


def simulate(model, folder, decks):
    """Run each {name: (netlist, control)} beside the SPAD instance that benches use."""
    head = (f"* SPAD model test\n.include {model}\n.param vbd={VBD:g} vex={VEX:g} cj={CJ:g} rs={RS:g}\n"
            "Xspad k anode ev spad vbd={vbd} cj={cj} rs={rs}\n")
    texts = {name: f"{head}{netlist}.control\n{control}\n.endc\n.end\n" for name, (netlist, control) in decks.items()}
    return sim.run(texts, folder, parallel=2, timeout=60)


# LATCHED INTO A LOAD

@pytest.mark.parametrize("load", [1e3, 10e3])
def test_latched_anode_settles_on_the_divider(model, tmp_path, load):
    netlist = f"Vk k 0 {{vbd+vex}}\n{EVENT}Rload anode 0 {load:g}\n"
    control = "tran 10p 20n\nmeas tran before find v(anode) at=0.9n\nmeas tran settled find v(anode) at=19n"
    values = simulate(model, tmp_path, {"load": (netlist, control)})["load"].values(["before", "settled"])
    assert abs(values["before"]) < 1e-6
    assert values["settled"] == pytest.approx(VEX * load / (load + RS), rel=0.01)


# RELEASE AT BREAKDOWN

def ramp(lowest):
    """Cathode from vbd + vex down to `lowest` at 1 mV/ns, then back, with the anode held at ground."""
    return (f"Vk k 0 pwl(0 {{vbd+vex}} 2n {{vbd+vex}} 4n {{vbd+0.1}} 124n {lowest} 244n {{vbd+0.1}} 250n {{vbd+vex}})\n"
            f"{EVENT}Vanode anode 0 0\n")


def test_latch_releases_at_breakdown(model, tmp_path):
    control = ("tran 100p 270n\nlet vka = v(k)-v(anode)\n"
               "meas tran latched find i(vanode) at=1.9n\n"
               "meas tran released find vka when v(xspad.x)=0.5 fall=1\n"
               "meas tran stopped find vka when i(vanode)=1u fall=1\n"
               "meas tran after find i(vanode) at=265n")
    values = simulate(model, tmp_path, {"release": (ramp("{vbd-0.02}"), control)})["release"].values(
        ["latched", "released", "stopped", "after"])
    assert values["latched"] == pytest.approx(VEX / RS, rel=0.01)
    assert values["released"] == pytest.approx(VBD, abs=0.01)
    assert values["stopped"] == pytest.approx(VBD, abs=0.01)
    assert abs(values["after"]) < 1e-9


def test_latch_holds_just_above_breakdown(model, tmp_path):
    control = "tran 100p 270n\nmeas tran lowest min v(xspad.x) from=5n\nmeas tran after find i(vanode) at=265n"
    values = simulate(model, tmp_path, {"hold": (ramp("{vbd+0.01}"), control)})["hold"].values(["lowest", "after"])
    assert values["lowest"] > 0.95
    assert values["after"] == pytest.approx(VEX / RS, rel=0.01)


# EVENTS

@pytest.mark.parametrize("excess, latched", [(-0.01, False), (0.01, True)])
def test_event_below_breakdown_is_lost(model, tmp_path, excess, latched):
    netlist = f"Vk k 0 pwl(0 {{vbd{excess:+g}}} 3n {{vbd{excess:+g}}} 5n {{vbd+vex}})\n{EVENT}Vanode anode 0 0\n"
    current = simulate(model, tmp_path, {"event": (netlist, "tran 10p 10n\nmeas tran current find i(vanode) at=9n")})[
        "event"].values(["current"])["current"]
    if latched:
        assert current == pytest.approx(VEX / RS, rel=0.01)
    else:
        assert abs(current) < 1e-9


@pytest.mark.parametrize("level, latched", [(0.4, False), (0.6, True)])
def test_event_threshold_is_half_a_volt(model, tmp_path, level, latched):
    netlist = f"Vk k 0 {{vbd+vex}}\nVev ev 0 pulse(0 {level} 1n 20p 20p 200p)\nVanode anode 0 0\n"
    current = simulate(model, tmp_path, {"level": (netlist, "tran 10p 5n\nmeas tran current find i(vanode) at=4n")})[
        "level"].values(["current"])["current"]
    assert (current > 0.99 * VEX / RS) if latched else (abs(current) < 1e-9)


def test_no_event_no_current(model, tmp_path):
    netlist = "Vk k 0 {vbd+vex}\nVev ev 0 0\nVanode anode 0 0\n"
    control = ("op\nlet idle = i(vanode)\nprint idle\n"
               "tran 10p 20n\nmeas tran highest max i(vanode)\nmeas tran lowest min i(vanode)")
    values = simulate(model, tmp_path, {"idle": (netlist, control)})["idle"].values(["idle", "highest", "lowest"])
    assert max(abs(value) for value in values.values()) < 1e-9


# RENDERED FILE

def test_rendered_model_takes_the_typical_corner(model):
    lines = model.read_text().splitlines()
    assert lines[0].startswith("* Rendered by make render from signoff/gila.limits.toml and gila/templates/spad.spice.j2")
    header = re.fullmatch(r"\.subckt spad K A EV (.*)", lines[1])
    assert header
    assert {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", header[1])} == {
        "vbd": VBD, "cj": CJ, "rs": RS}


def test_committed_model_is_rendered():
    assert (ROOT / spad.TARGET).read_text() == spad.text(ROOT)


def test_run_renders_the_model_after_every_cell(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / spad.TABLE, tmp_path / spad.TABLE)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(render.cells, "load", lambda: {"toy": None})
    monkeypatch.setattr(render, "render", lambda cell: Path("cells/toy.spice"))
    render.run(argparse.Namespace(cell=["toy"]))
    assert not (tmp_path / spad.TARGET).exists()
    render.run(argparse.Namespace(cell=None))
    assert capsys.readouterr().out.splitlines()[-2:] == ["rendered cells/toy.spice", "rendered models/spad.spice"]
    assert (tmp_path / spad.TARGET).is_file()


# UNUSABLE TABLES

TT = 'name = "tt"\nprocess = "tt"\n'


@pytest.mark.parametrize("text, message", [
    (None, "specification table .* is missing"),
    ("[[corner]\nname = 'tt'\n", "not TOML"),
    ('kind = "analog"\n', "corner is missing"),
    ("corner = 3\n", "corner is missing or is not an array of tables"),
    ('[[corner]]\nname = "ss"\nparams = {vbd = 10.0, cj = 1e-13, rs = 1e3}\n', "0 corners are named tt"),
    (f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = 1e-13, rs = 1e3}}\n" * 2, "2 corners are named tt"),
    (f"[[corner]]\n{TT}", "corner tt has no params table"),
    (f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = 1e-13}}\n", r"corner tt params\.rs is missing"),
    (f"[[corner]]\n{TT}params = {{cj = 1e-13, rs = 1e3}}\n", r"corner tt params\.vbd is missing"),
    (f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = 1e-13, rs = 0}}\n", r"params\.rs = 0 is not a positive number"),
    (f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = -1e-13, rs = 1e3}}\n", r"params\.cj = -1e-13 is not"),
    (f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = 1e-13, rs = '1k'}}\n", r"params\.rs = '1k' is not"),
    (f"[[corner]]\n{TT}params = {{vbd = true, cj = 1e-13, rs = 1e3}}\n", r"params\.vbd = True is not"),
    (f"[[corner]]\n{TT}params = {{vbd = nan, cj = 1e-13, rs = 1e3}}\n", r"params\.vbd = nan is not"),
])
def test_unusable_table_writes_nothing(tmp_path, text, message):
    if text is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / spad.TABLE).write_text(text)
    with pytest.raises(GilaError, match=message):
        spad.render(tmp_path)
    assert not (tmp_path / "models").exists()


def test_unusable_table_leaves_the_old_model(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / spad.TARGET).write_text("* old\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / spad.TABLE).write_text(f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = 1e-13}}\n")
    with pytest.raises(GilaError, match=r"params\.rs is missing"):
        spad.render(tmp_path)
    assert (tmp_path / spad.TARGET).read_text() == "* old\n"


def test_smallest_positive_value_is_taken(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / spad.TABLE).write_text(f"[[corner]]\n{TT}params = {{vbd = 10.0, cj = 1e-13, rs = 1e-3}}\n")
    assert spad.defaults(tmp_path / spad.TABLE) == {"vbd": 10.0, "cj": 1e-13, "rs": 1e-3}
