import os
from pathlib import Path

import pytest

from gila import sim
from gila.errors import GilaError

# SQUARE-LAW DEVICE, ID = 100 uA/V^2 (VGS - 0.5)^2
DEVICE = """* level-1 device
Vg g 0 0.8
Vd d 0 1.8
M1 d g 0 0 nm W=1u L=1u
.model nm nmos level=1 vto=0.5 kp=200u
"""


def deck(control):
    return DEVICE + ".control\nop\n" + control + "\n.endc\n.end\n"


def test_measure_from_a_run(tmp_path):
    runs = sim.run({"op": deck("let id = -i(vd)\nprint id\ndc vg 0.6 1.0 0.1\nmeas dc idmax find i(vd) at=1.0")},
                   tmp_path)
    values = runs["op"].values(["id", "idmax"])
    assert values["id"] == pytest.approx(100e-6 * 0.3**2, rel=1e-5)
    assert values["idmax"] == pytest.approx(-100e-6 * 0.5**2, rel=1e-5)


def test_run_folder_has_its_own_spiceinit(tmp_path):
    runs = sim.run({"init": deck("print v(d)")}, tmp_path)
    assert (runs["init"].folder / ".spiceinit").read_text() == sim.SPICEINIT
    assert "Compatibility modes selected: hs a" in runs["init"].log


def test_runs_are_limited_by_count(tmp_path):
    decks = {f"count{index}": deck(f"let id{index} = -i(vd)\nprint id{index}") for index in range(3)}
    runs = sim.run(decks, tmp_path, parallel=1)
    assert [runs[f"count{index}"].values([f"id{index}"])[f"id{index}"] > 0 for index in range(3)] == [True] * 3


@pytest.mark.parametrize("name, text, message", [
    ("nomodel", DEVICE.replace("M1 d g 0 0 nm", "M1 d g 0 0 nomodel") + ".control\nop\n.endc\n.end\n",
     "exit code"),
    ("novector", deck("print i(vnone)"), "i\\(vnone\\) is not available"),
    ("badline", DEVICE + "R1 d\n.control\nop\nprint v(d)\n.endc\n.end\n", "line, ignored"),
    ("timestep", "* stiff\nVg g 0 pulse(0 1 0 1p 1p 1n 2n)\nD1 g 0 dd\n.model dd d is=1e-30 n=0.01\n"
                 ".control\ntran 1p 10n\n.endc\n.end\n", "Timestep too small"),
])
def test_failed_run_raises(name, text, message, tmp_path):
    with pytest.raises(sim.SimulationError, match=f"deck {name}.*{message}"):
        sim.run({name: text}, tmp_path)


def test_failed_measure_in_a_run_raises(tmp_path):
    with pytest.raises(sim.SimulationError, match="deck meas: measure late failed"):
        sim.run({"meas": deck("meas op late find v(d) at=5")}, tmp_path)


def test_time_out_is_an_error(tmp_path):
    text = "* slow\nVg g 0 sin(0 1 1meg)\nR1 g o 1k\nC1 o 0 1p\n.control\ntran 1p 100u\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError, match="deck slow: ngspice did not finish within 1 s"):
        sim.run({"slow": text}, tmp_path, timeout=1.0)


# NAME = VALUE LINES

LOG = """
trise               =  2.360728e-09 targ=  3.843905e-09 trig=  1.483177e-09
vmid = -1.25E-3
Error: measure  tbad  when(WHEN) : out of interval
 .meas tran tbad when v(o)=5 rise=1 failed!
gain = 1.2.3e+01
loss = nan
"""


def test_values_are_read():
    assert sim.read_values(LOG, ["trise", "VMID"], "log") == {"trise": 2.360728e-09, "VMID": -1.25e-3}


@pytest.mark.parametrize("name, message", [
    ("tbad", "measure tbad failed"),
    ("gain", "measure gain has a garbled value '1.2.3e"),
    ("loss", "measure loss has a garbled value 'nan'"),
    ("tfall", "measure tfall is missing"),
])
def test_bad_values_raise(name, message):
    with pytest.raises(sim.SimulationError, match=f"deck log: {message}"):
        sim.read_values(LOG, ["trise", name], "log")


def test_simulation_error_is_a_gila_error():
    assert issubclass(sim.SimulationError, GilaError)


# SWEEPS

def test_sweep_is_read(tmp_path):
    runs = sim.run({"sweep": deck("dc vg 0 1 0.25\nwrite gate.raw i(vd)")}, tmp_path)
    assert list(-runs["sweep"].sweep("gate")["i(vd)"]) == pytest.approx([0, 0, 0, 6.25e-6, 25e-6], abs=1e-11)


def test_missing_or_garbled_sweep_raises(tmp_path):
    folder = tmp_path / "garbled"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gate.raw").write_text("Title: cut short\n")
    run = sim.Run("garbled", folder, "")
    with pytest.raises(sim.SimulationError, match="deck garbled: sweep gate holds no usable data"):
        run.sweep("gate")
    with pytest.raises(sim.SimulationError, match="deck garbled: sweep body wrote no body.raw"):
        run.sweep("body")


# SIMULATOR

def test_ngspice_is_taken_from_path(tmp_path, monkeypatch):
    # A stand-in ngspice first on PATH, which leaves a mark and fails
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\ntouch {tmp_path}/ran\nexit 3\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(sim.SimulationError, match="deck op: ngspice exit code 3"):
        sim.run({"op": deck("print v(d)")}, tmp_path / "runs")
    assert (tmp_path / "ran").is_file()


def test_missing_ngspice_is_named_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(sim.SimulationError, match="^ngspice is not on PATH$"):
        sim.run({"op": deck("print v(d)")}, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()
