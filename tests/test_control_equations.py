import types
from pathlib import Path

import numpy
import pytest

from gila import model, spec
from gila.equations import control, front_end, holdoff, leakage, recharge
from gila.errors import GilaError
from gila.points import name as point_name

CASES = Path(__file__).parent / "cases"
NMOS = {"vt": 0.63, "n": 1.41, "ucox": 3.3e-4, "theta": 0.8, "theta_vds": -0.5, "gamma": 0.43, "phi": 0.842,
        "dibl": 0.005, "clm": 0.1, "ioff_per_um": 2e-11}
PMOS = {"vt": 0.90, "n": 1.80, "ucox": 8.6e-5, "theta": 0.6, "theta_vds": -1.4, "gamma": 0.42, "phi": 0.842,
        "dibl": 0.0, "clm": 0.14, "ioff_per_um": 1e-11}
TEMP = 27.0


class Fits:
    """The same hand-made devices at every corner, temperature and length."""

    def __init__(self, nmos=NMOS, pmos=PMOS):
        self.table = {"nfet_01v8": nmos, "pfet_01v8": pmos, "nfet_g5v0d10v5": nmos, "pfet_g5v0d10v5": pmos}

    def device(self, kind, corner, temp, length):
        return dict(self.table[kind])


def rows(count=1, fits=None):
    return control.Rows(fits or Fits(), [("tt", TEMP)] * count)


# CHARGING

def test_charge_time_is_c_dv_over_i():
    time = holdoff.charge_time(lambda level: numpy.full(2, 10e-6), lambda level: numpy.full(2, 50e-15),
                               numpy.zeros(2), numpy.full(2, 0.9))
    assert time == pytest.approx(numpy.full(2, 4.5e-9), rel=1e-9)


def test_charge_time_runs_downwards_as_well():
    time = holdoff.charge_time(lambda level: 1e-3 + 0 * level, lambda level: 110e-15 + 0 * level, numpy.array([3.3]),
                               numpy.array([0.8]))
    assert time[0] == pytest.approx(0.275e-9, rel=1e-9)


def test_a_node_that_stalls_on_its_way_is_an_error():
    with pytest.raises(GilaError, match="stalls"):
        holdoff.charge_time(lambda level: 10e-6 * (0.5 - level), lambda level: 50e-15 + 0 * level, numpy.zeros(1),
                            numpy.array([0.9]))


# The weak PMOS is near saturation over the whole way, so C V / I at the middle of the way is within a few %
def test_weak_pmos_delay_matches_a_hand_calculation():
    fitted, w, l, vdd, load, stop = PMOS, 1.0, 2.0, 1.8, 60e-15, 0.9
    middle = float(model.channel(fitted, vdd, vdd - stop / 2, 0.0, w, l, TEMP))
    by_hand = load * stop / middle
    time = holdoff.delay_time((fitted, w, l, TEMP), lambda level: load + 0 * level, numpy.array([stop]), vdd)
    assert time[0] == pytest.approx(by_hand, rel=0.05)
    assert 3e-9 < by_hand < 12e-9


def test_gate_capacitance_falls_from_inversion_to_depletion():
    kind, vt = "pfet_01v8", 0.9
    inverted = holdoff.gate(kind, 2.0, 4.0, vt, vt + 1.0, TEMP)
    depleted = holdoff.gate(kind, 2.0, 4.0, vt, vt - 1.0, TEMP)
    middle = holdoff.gate(kind, 2.0, 4.0, vt, vt, TEMP)
    assert inverted == pytest.approx(1e-15 * 2.0 * (4.0 * 7.6 + 0.1), rel=1e-3)
    assert depleted == pytest.approx(1e-15 * 2.0 * (4.0 * 1.9 + 0.1), rel=1e-3)
    assert middle == pytest.approx((inverted + depleted) / 2, rel=1e-6)


def test_a_mirrored_inverter_switches_at_half_the_supply():
    level = holdoff.switching_point((NMOS, 1.0, 0.5), (NMOS, 1.0, 0.5), numpy.array([TEMP]), 1.8)
    assert level[0] == pytest.approx(0.9, abs=1e-6)
    stronger = holdoff.switching_point((NMOS, 2.0, 0.5), (NMOS, 1.0, 0.5), numpy.array([TEMP]), 1.8)
    assert stronger[0] < 0.9


# SIZING

def test_capacitor_length_is_the_least_on_the_grid():
    assert holdoff.size_length(lambda length: numpy.array([length - 2.345, length]), 0.25, "test") == 2.35
    assert holdoff.size_length(lambda length: numpy.array([length - 2.34]), 0.25, "test") == 2.34
    assert holdoff.size_length(lambda length: numpy.array([length + 1.0]), 0.25, "test") == 0.25


def test_no_capacitor_long_enough_is_an_error():
    with pytest.raises(GilaError, match="hold-off: no capacitor up to L = 40 um"):
        holdoff.size_length(lambda length: numpy.array([length - 40.5]), 0.25, "the hold-off")


# RCH WIDTH

def anode_and_det(ready=0.2):
    anode = (lambda level: 100e-15 + 0 * level, lambda level: 1e-3 + 0 * level, 10e-15, numpy.array([3.3]),
             numpy.array([0.8]), numpy.array([ready]))
    det = (lambda level: 20e-15 + 0 * level, lambda level: 10e-6 + 0 * level, numpy.array([0.0]), numpy.array([1.1]))
    return anode, det


def test_rch_width_is_the_margin_over_the_return():
    anode, det = anode_and_det()
    needed, back = recharge.width(anode, det, 1.5)
    # 110 fF x 2.5 V / 1 mA, then 20 fF x 1.1 V / 10 uA
    assert back[0] == pytest.approx(0.275e-9 + 2.2e-9, rel=1e-9)
    assert needed[0] == pytest.approx(1.5 * 2.475e-9, rel=1e-9)


def test_a_longer_timed_return_overrides_the_equation():
    anode, det = anode_and_det()
    needed, back = recharge.width(anode, det, 1.5, numpy.array([3e-9]))
    assert back[0] == pytest.approx(3e-9) and needed[0] == pytest.approx(4.5e-9)
    needed, back = recharge.width(anode, det, 1.5, numpy.array([1e-9]))
    assert back[0] == pytest.approx(2.475e-9)


def test_a_slow_discharge_sets_the_width_when_it_is_longer():
    anode, det = anode_and_det()
    slow = (anode[0], lambda level: 1e-5 + 0 * level) + anode[2:]
    needed, back = recharge.width(slow, (det[0], lambda level: 1e-3 + 0 * level, det[2], det[3]), 1.0)
    # 110 fF x 3.1 V / 10 uA
    assert needed[0] == pytest.approx(34.1e-9, rel=1e-9)
    assert back[0] < needed[0]


# ONE STAGE

def inverter():
    points = {"cinv": {"devices": {"MN": {"model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 0.15},
                                   "MP": {"model": "sky130_fd_pr__pfet_01v8", "w": 2.0, "l": 0.25}}}}
    return control.Circuit(points, top="ctop", folder=CASES / "control_inverter")


# A load well above the inverter's own capacitance; the NMOS current averaged between VDD and VDD/2 across it
def test_inverter_delay_matches_a_hand_calculation():
    circuit, picked, load, vdd = inverter(), rows(), 50e-15, 1.8
    step = control.Wave(numpy.zeros(1), numpy.full(1, 1e-12), numpy.array([[0.0] + [vdd] * 100]), settled=True)
    nodes = control.Nodes(circuit, picked, ["OUT"], {"IN": step}, {"VDD": vdd, "VSS": 0.0}, loads={"OUT": load})
    waves = control.simulate(nodes, numpy.zeros(1), 1e-9, {"OUT": vdd}, control.crossed("OUT", 0.1 * vdd, False),
                             "the inverter")
    average = (float(model.channel(NMOS, vdd, vdd, 0.0, 1.0, 0.15, TEMP))
               + float(model.channel(NMOS, vdd, vdd / 2, 0.0, 1.0, 0.15, TEMP))) / 2
    by_hand = load * vdd / 2 / average
    assert waves["OUT"].crossing(vdd / 2, False)[0] == pytest.approx(by_hand, rel=0.2)


# A node a hundred times faster than the step still settles without ringing
def test_a_stiff_node_stays_stable():
    circuit, picked, vdd = inverter(), rows(), 1.8
    nodes = control.Nodes(circuit, picked, ["OUT"], {"IN": vdd}, {"VDD": vdd, "VSS": 0.0})
    waves = control.simulate(nodes, numpy.zeros(1), 10e-9, {"OUT": vdd}, lambda found: numpy.ones(1, bool),
                             "the stiff node", count=20)
    assert numpy.all(numpy.diff(waves["OUT"].values[0]) <= 1e-12)
    assert waves["OUT"].last[0] == pytest.approx(0.0, abs=1e-3)


def test_a_gate_that_no_stage_gives_is_an_error():
    with pytest.raises(GilaError, match="gate of MN \\(IN\\) is neither simulated nor given"):
        control.Nodes(inverter(), rows(), ["OUT"], {}, {"VDD": 1.8, "VSS": 0.0})


def test_waves_cross_and_join():
    first = control.Wave(numpy.zeros(1), numpy.full(1, 1.0), numpy.array([[0.0, 1.0, 2.0, 3.0]]))
    assert first.crossing(1.5, True)[0] == pytest.approx(1.5)
    assert numpy.isnan(first.crossing(1.5, False)[0])
    later = control.Wave(numpy.full(1, 2.0), numpy.full(1, 0.5), numpy.array([[5.0, 4.0, 3.0, 2.0, 1.0]]))
    joined = first.then(later)
    assert joined.at(numpy.array([1.0]))[0] == pytest.approx(1.0)
    assert joined.at(numpy.array([3.0]))[0] == pytest.approx(3.0)
    assert joined.crossing(2.5, False)[0] == pytest.approx(3.25)



# Towards the Thevenin level vex R / (R + rs), with the time constant (rs || R) C; rs C where R >> rs
def test_avalanche_rise_matches_a_hand_calculation():
    vex, rs, resistance, load = 2.0, 1e3, 10e3, 500e-15
    pulse = control.Pulse.__new__(control.Pulse)
    pulse.vex, pulse.rs = vex, rs
    circuit, picked = inverter(), rows()
    custom = {"ANODE": lambda time, state: pulse.avalanche(time, state) - state["ANODE"] / resistance}
    nodes = control.Nodes(circuit, picked, ["ANODE"], {}, {"VDD": 1.8, "VSS": 0.0}, custom=custom, loads={"ANODE": load})
    waves = control.simulate(nodes, numpy.zeros(1), 1e-9, {"ANODE": 0.0}, lambda found: numpy.ones(1, bool),
                             "the avalanche")
    level = vex * resistance / (resistance + rs)
    tau = rs * resistance / (rs + resistance) * load
    assert waves["ANODE"].last[0] == pytest.approx(level, rel=1e-3)
    for multiple in (1, 3):
        by_hand = level * (1 - numpy.exp(-multiple))
        assert waves["ANODE"].at(numpy.array([multiple * tau]))[0] == pytest.approx(by_hand, rel=0.05)


def test_only_a_settled_wave_is_read_past_its_end():
    values = numpy.array([[0.0, 1.0, 1.0]])
    moving = control.Wave(numpy.zeros(1), numpy.full(1, 1e-9), values, what="ANODE of the avalanche")
    assert moving.at(numpy.array([2e-9]))[0] == pytest.approx(1.0)
    with pytest.raises(GilaError, match="ANODE of the avalanche is read 1 ns past its end"):
        moving.at(numpy.array([3e-9]))
    held = control.Wave(numpy.zeros(1), numpy.full(1, 1e-9), values, settled=True)
    assert held.at(numpy.array([3e-9]))[0] == pytest.approx(1.0)
    assert held.slope(numpy.array([3e-9]))[0] == 0.0


def test_a_stage_runs_on_until_its_node_settles():
    circuit, picked, load = inverter(), rows(), 500e-15
    custom = {"N": lambda time, state: (1.0 - state["N"]) / 1e3}
    nodes = control.Nodes(circuit, picked, ["N"], {}, {"VDD": 1.8, "VSS": 0.0}, custom=custom, loads={"N": load})
    waves = control.simulate(nodes, numpy.zeros(1), 1e-9, {"N": 0.0}, control.crossed("N", 0.5, True), "the node")
    assert waves["N"].settled
    assert waves["N"].last[0] == pytest.approx(1.0, abs=2e-3)
    quick = control.simulate(nodes, numpy.zeros(1), 1e-9, {"N": 0.0}, control.crossed("N", 0.5, True), "the node",
                             settle=False)
    assert not quick["N"].settled and quick["N"].end[0] < waves["N"].end[0]


# LEAKAGE

class Leaky:
    """Rows whose devices leak by kind: {kind: off current per um}."""

    def __init__(self, off, count=1):
        self.off, self.keys, self.temp = off, [("ff", 125.0)] * count, numpy.full(count, 125.0)

    def __len__(self):
        return len(self.keys)

    def device(self, kind, length):
        return {"ioff_per_um": numpy.full(len(self), self.off[kind]), "dibl": numpy.full(len(self), 0.05),
                "n": numpy.full(len(self), 1.5)}


def off_nmos(name, width, drain="DET"):
    return control.Device(name, {"model": "sky130_fd_pr__nfet_01v8", "w": width, "l": 0.15},
                          {"d": drain, "g": "ANODE", "s": "VSS", "b": "VSS"})


def leaky_circuit(*members):
    return types.SimpleNamespace(devices={device.name: device for device in members})


SUPPLIES = {"VDD": 1.8, "VDDH": 3.3, "VSS": 0.0}


@pytest.mark.parametrize("order", [("MA", "MB"), ("MB", "MA")])
def test_the_worst_device_is_named_first_in_either_order(order):
    sizes = {"MA": 1.0, "MB": 3.0}
    circuit = leaky_circuit(*(off_nmos(name, sizes[name]) for name in order))
    found = leakage.currents(circuit, Leaky({"nfet_01v8": 1e-9}), SUPPLIES)
    assert [name for name, _ in leakage.worst(found, 0)] == ["MB", "MA"]
    assert leakage.total(found)[0] == pytest.approx(4e-9)


def test_an_idle_current_just_past_the_budget_fails_and_names_the_worst():
    circuit = leaky_circuit(off_nmos("MA", 0.5), off_nmos("MB", 0.5001))
    found = leakage.currents(circuit, Leaky({"nfet_01v8": 1e-6}), SUPPLIES)
    with pytest.raises(GilaError, match=r"1 uA, over front_end.iq_max_ua = 1 uA; the leakiest devices: MB 500 nA, MA 500 nA"):
        leakage.check(found, Leaky({}), 1.0)
    below = leakage.currents(leaky_circuit(off_nmos("MA", 0.5), off_nmos("MB", 0.4999)), Leaky({"nfet_01v8": 1e-6}),
                             SUPPLIES)
    assert leakage.check(below, Leaky({}), 1.0)[0] == pytest.approx(0.9999)


# An off device across part of its supply leaks less by its DIBL, here exp(-0.05 x 0.9 / (1.5 UT))
def test_a_smaller_drop_leaks_less_by_the_dibl():
    rest = dict(leakage.REST, DET="VDD")
    half = {"VDD": 0.9, "VDDH": 3.3, "VSS": 0.0}
    found = leakage.currents(leaky_circuit(off_nmos("MA", 1.0)), Leaky({"nfet_01v8": 1e-9}), half, rest)
    factor = numpy.exp(-0.05 * 0.9 / (1.5 * model.thermal_voltage(125.0)))
    assert found["MA"][0] == pytest.approx(1e-9 * factor, rel=1e-9)


def test_an_on_device_leaks_only_through_a_junction_away_from_its_body():
    passing = control.Device("MP", {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 0.15},
                             {"d": "Q2", "g": "RN", "s": "laq0", "b": "VSS"})
    grounded = control.Device("MG", {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 0.15},
                              {"d": "SENSE", "g": "LN", "s": "VSS", "b": "VSS"})
    found = leakage.currents(leaky_circuit(passing, grounded), Leaky({"nfet_01v8": 3e-12}), SUPPLIES)
    assert found["MP"][0] == pytest.approx(6e-12) and found["MG"][0] == 0.0


def test_a_net_that_the_rest_state_leaves_out_is_an_error():
    circuit = leaky_circuit(off_nmos("MA", 1.0, drain="NEWNET"))
    with pytest.raises(GilaError, match="rest state names no level for net NEWNET"):
        leakage.currents(circuit, Leaky({"nfet_01v8": 1e-9}), SUPPLIES)


# SPECIFICATION AND DESIGN POINTS

TABLE = {"gila_control": types.SimpleNamespace(section="control", equations=control),
         "gila_fe": types.SimpleNamespace(section="front_end", equations=front_end)}


def test_the_stated_sections_load():
    loaded = spec.load(CASES / "control_spec" / "good.toml", TABLE)
    assert loaded["control"]["holdoff_min_ns"] == 5.0 and loaded["front_end"]["rvcr_kohm"] == [10, 100]


@pytest.mark.parametrize("case, message", [
    ("short_pmos", "control.pmos_length_um = 0.15 is out of range 0.25 to 4 um"),
    ("no_margin", "control.rch_margin is missing"),
    ("rvcr_text", "front_end.rvcr_kohm = '10k' must be a non-empty list of numbers"),
    ("vex_above_vddh", r"\[front_end\] vex_v = 3.5 V is out of range: at most vddh_v - 0.5 V = 2.8 V"),
    ("strong_pullup", r"\[control\] the pull-up \(pullup_width_um / pullup_length_um = 2.00\) is not weak"),
])
def test_a_garbled_section_names_its_key(case, message, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(GilaError, match=message):
        spec.load(CASES / "control_spec" / f"{case}.toml", TABLE)
    assert list(tmp_path.iterdir()) == []


def test_a_garbled_design_point_names_its_key(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    points = {"cinv": {"devices": {"MN": {"model": "sky130_fd_pr__nfet_01v8", "l": 0.15},
                                   "MP": {"model": "sky130_fd_pr__pfet_01v8", "w": 2.0, "l": 0.25}}}}
    with pytest.raises(GilaError, match="design point of cinv: devices.MN.w is missing"):
        control.Circuit(points, top="ctop", folder=CASES / "control_inverter")
    points["cinv"]["devices"]["MN"]["w"] = "wide"
    with pytest.raises(GilaError, match="devices.MN.w = 'wide' is not a size in um"):
        control.Circuit(points, top="ctop", folder=CASES / "control_inverter")
    with pytest.raises(GilaError, match="design point of cinv: devices is missing"):
        control.Circuit({"cinv": {}}, top="ctop", folder=CASES / "control_inverter")
    assert list(tmp_path.iterdir()) == []


def test_the_front_end_needs_every_cell_that_it_places():
    loaded = spec.load(CASES / "control_spec" / "good.toml", TABLE)
    with pytest.raises(GilaError, match="gila_fe is sized after gila_control, whose design points are missing"):
        front_end.design(loaded, Fits(), TABLE["gila_fe"], {"gila_hv": {}, "gila_schmitt": {}})
    with pytest.raises(GilaError, match="gila_control is sized after gila_hv, gila_schmitt"):
        control.design(loaded, Fits(), TABLE["gila_control"], {})


def test_every_control_device_gets_its_size_by_role():
    loaded = spec.load(CASES / "control_spec" / "good.toml", TABLE)
    point = control.point(loaded, loaded["control"], {"MCDH": 4.43, "MCDR": 2.96, "MCDL": 0.82})
    sizes = point["devices"]
    assert set(sizes) == set(control.template("gila_control")[1])
    assert (sizes["MPUD"]["w"], sizes["MPUD"]["l"]) == (1.0, 2.0)
    assert (sizes["MCDH"]["w"], sizes["MCDH"]["l"]) == (2.0, 4.43)
    assert (sizes["MSNSP"]["w"], sizes["MSNSP"]["l"]) == (2.0, 0.25)
    assert (sizes["MQBN1"]["w"], sizes["MQBN1"]["l"]) == (0.84, 0.15)
    assert (sizes["MLATN1"]["w"], sizes["MLATN1"]["l"]) == (0.42, 0.15)
    pmos = [name for name, device in sizes.items() if device["model"].endswith("pfet_01v8")]
    assert min(sizes[name]["l"] for name in pmos) >= 0.25


def test_claims_and_point_names():
    loaded = spec.load(CASES / "control_spec" / "good.toml", TABLE)
    assert front_end.claims(loaded) == [("pulse.quench_delay_ns", "max", 3.0), ("pulse.dead_time_ns", "max", 40),
                                        ("idle.iq_ua", "max", 1.0)]
    assert control.claims(loaded) == []
    keys = control.pulse_rows(loaded, Fits()).keys
    assert point_name(keys[-1][0], {"rvcr": keys[-1][2], "temp": keys[-1][1]}) == "ff rvcr=100000 temp=125"
