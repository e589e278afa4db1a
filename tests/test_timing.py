import re
from pathlib import Path

import numpy
import pytest

from gila import design, model, size, spec
from gila.equations import control, front_end, holdoff
from gila.errors import GilaError
from gila.points import name as point_name
from test_control_equations import NMOS, PMOS, TEMP

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEVELS = {"VDD": 1.8, "VSS": 0.0}
BUFFER = {"cbuf": """* Two inverters in a row
.subckt cbuf A Y VDD VSS
XMN1 MID A VSS VSS {{ device("MN1") }}
XMP1 MID A VDD VDD {{ device("MP1") }}
XMN2 Y MID VSS VSS {{ device("MN2") }}
XMP2 Y MID VDD VDD {{ device("MP2") }}
.ends
""", "btop": """* Test top: one buffer
.subckt btop IN OUT VDD VSS
XBUF IN OUT VDD VSS cbuf
.ends
"""}


class Fits:
    def device(self, kind, corner, temp, length):
        return dict(NMOS if kind.startswith("nfet") else PMOS)


def rows(count=1, keys=None):
    return control.Rows(Fits(), keys or [("tt", TEMP)] * count)


def inverter():
    points = {"cinv": {"devices": {"MN": {"model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 0.15},
                                   "MP": {"model": "sky130_fd_pr__pfet_01v8", "w": 2.0, "l": 0.25}}}}
    return control.Circuit(points, top="ctop", folder=CASES / "control_inverter")


def buffer(folder):
    for cell, text in BUFFER.items():
        (folder / f"{cell}.spice.j2").write_text(text)
    sizes = {"MN1": ("nfet", 1.0, 0.15), "MP1": ("pfet", 2.0, 0.25), "MN2": ("nfet", 2.0, 0.15),
             "MP2": ("pfet", 4.0, 0.25)}
    devices = {name: {"model": f"sky130_fd_pr__{kind}_01v8", "w": w, "l": l} for name, (kind, w, l) in sizes.items()}
    return control.Circuit({"cbuf": {"devices": devices}}, top="btop", folder=folder)


def towards(level, resistance=1e3):
    return {"N": lambda time, state: (level - state["N"]) / resistance}


def node(level, load, picked=None):
    return control.Nodes(inverter(), picked or rows(), ["N"], {}, LEVELS, custom=towards(level), loads={"N": load})


def message(call):
    with pytest.raises(GilaError) as caught:
        call()
    return str(caught.value)


# BUNDLE

def test_a_bundle_reads_each_wave_as_the_wave_itself():
    generator = numpy.random.default_rng(7)
    shapes = [([0.0, 1e-9], [0.1e-9, 0.2e-9], 11), ([0.5e-9, 0.2e-9], [0.3e-9, 0.05e-9], 5),
              ([2e-9, 0.0], [0.07e-9, 0.11e-9], 23)]
    waves = [control.Wave(numpy.array(start), numpy.array(step), generator.uniform(0.0, 1.8, (2, count)), settled=True)
             for start, step, count in shapes]
    moments = sorted({float(value) for wave in waves for value in numpy.concatenate(
        [wave.start - 1e-9, wave.start, (wave.start + wave.end) / 2, wave.start + 1.5 * wave.step, wave.end,
         wave.end + 1e-9])})
    for order in (waves, waves[::-1]):
        bundle = control.Bundle(order)
        for first in moments:
            for second in moments:
                time = numpy.array([first, second])
                levels, slopes = bundle.both(time)
                for place, wave in enumerate(order):
                    level, slope = wave.both(time)
                    assert numpy.array_equal(levels[place], level) and numpy.array_equal(slopes[place], slope)


def test_an_unsettled_wave_read_past_its_end_through_a_bundle_names_that_wave():
    values = numpy.array([[0.0, 0.5, 1.0, 1.2], [1.8, 1.0, 0.4, 0.3]])
    held = control.Wave(numpy.zeros(2), numpy.full(2, 1e-9), values, settled=True, what="L of the latch")
    early = control.Wave(numpy.zeros(2), numpy.full(2, 1e-9), values, what="SN of SN falling")
    late = control.Wave(numpy.zeros(2), numpy.full(2, 2e-9), values, what="ANODE of the quench")

    # Within PAST of the end an unsettled wave still reads
    within = numpy.full(2, 3e-9 + 0.5 * control.PAST)
    for pair in ([held, early], [early, held]):
        levels, _ = control.Bundle(pair).both(within)
        assert numpy.array_equal(levels[pair.index(early)], early.both(within)[0])

    past = numpy.array([3e-9, 3e-9 + 2 * control.PAST])
    expected = message(lambda: early.at(past))
    assert "SN of SN falling is read" in expected and "past its end, where it has not settled" in expected
    for pair in ([held, early], [early, held], [late, early], [early, late]):
        assert message(lambda: control.Bundle(pair).both(past)) == expected
    assert numpy.array_equal(control.Bundle([held, late]).both(past)[0][1], late.both(past)[0])


# STAGES

def test_a_node_that_stalls_short_of_its_level_is_a_circuit_statement():
    found = message(lambda: control.simulate(node(0.4, 500e-15), numpy.zeros(1), 1e-9, {"N": 0.0},
                                             control.crossed("N", 0.5, True), "the node"))
    assert "the node never happens at tt temp=27" in found and "could not follow" not in found
    stall = re.search(r"stalls with N at (\d+\.\d{3}) V$", found)
    assert stall and float(stall[1]) == pytest.approx(0.4, abs=5e-4)


# A time constant of 20 ns: N crosses 0.5 V at 13.9 ns, past the 12 windows of 1 ns, and settles by 51 ns
def test_a_limit_lets_a_slow_node_run_on_and_bounds_it():
    slow = node(1.0, 20e-12)

    def run(limit=None, settle=True):
        return control.simulate(slow, numpy.zeros(1), 1e-9, {"N": 0.0}, control.crossed("N", 0.5, True), "the node",
                                count=20, settle=settle, limit=limit)

    waves = run((60e-9, "front_end.dead_time_max_ns = 60 ns"))
    assert waves["N"].settled and waves["N"].crossing(0.5, True)[0] == pytest.approx(20e-9 * numpy.log(2), rel=0.01)
    found = message(run)
    assert found.startswith("the node has not happened 12 ns into its stage at tt temp=27: the stage ends with N at")
    assert not run((14e-9, "14 ns"), settle=False)["N"].settled
    found = message(lambda: run((13.99e-9, "front_end.dead_time_max_ns = 13.99 ns"), settle=False))
    assert re.fullmatch(r"the node has not happened 13 ns into its stage at tt temp=27, the longest that "
                        r"front_end\.dead_time_max_ns = 13\.99 ns allows: the stage ends with N at 0\.4\d\d V", found)


def test_a_node_still_rising_at_the_limit_is_named_with_the_limit():
    found = message(lambda: control.simulate(node(1.0, 50e-12), numpy.zeros(1), 1e-9, {"N": 0.0},
                                             control.crossed("N", 0.5, True), "the node",
                                             limit=(20e-9, "front_end.dead_time_max_ns = 20 ns")))
    assert re.fullmatch(r"the node has not happened 20 ns into its stage at tt temp=27, the longest that "
                        r"front_end\.dead_time_max_ns = 20 ns allows: the stage ends with N at 0\.33\d V", found)


# Twelve windows of 2 ns outlast a limit of 20 ns, so the limit is not what ended the stage
def test_a_limit_shorter_than_the_windows_is_not_named():
    found = message(lambda: control.simulate(node(1.0, 50e-12), numpy.zeros(1), 2e-9, {"N": 0.0},
                                             control.crossed("N", 0.5, True), "the node",
                                             limit=(20e-9, "front_end.dead_time_max_ns = 20 ns")))
    assert found.startswith("the node has not happened 24 ns into its stage at tt temp=27: ") and "allows" not in found


@pytest.mark.parametrize("levels, named, other", [((0.4, 1.0), "ss temp=-40", "ff temp=125"),
                                                  ((1.0, 0.4), "ff temp=125", "ss temp=-40")])
def test_the_row_that_stalls_is_the_one_named(levels, named, other):
    picked = rows(keys=[("ss", -40.0), ("ff", 125.0)])
    found = message(lambda: control.simulate(node(numpy.array(levels), 500e-15, picked), numpy.zeros(2), 1e-9,
                                             {"N": 0.0}, control.crossed("N", 0.5, True), "the node"))
    assert f"never happens at {named}: the stage stalls with N at 0.400 V" in found and other not in found


def test_a_missing_initial_level_fails():
    with pytest.raises(KeyError):
        control.simulate(node(1.0, 500e-15), numpy.zeros(1), 1e-9, {}, control.crossed("N", 0.5, True), "the node")


# CROSSED OR STALLED

def stalled_after(values, after, rising=True):
    values = numpy.array(values, float)
    wave = control.Wave(numpy.zeros(len(values)), numpy.full(len(values), 0.1e-9), values)
    return list(control.crossed_or_stalled("N", 0.5, rising, 1e-9, numpy.array(after))({"N": wave}))


def test_a_flat_node_is_done_only_a_window_after_it_could_move():
    flat = numpy.full((2, 41), 0.2)
    assert stalled_after(flat, [2.99e-9, 3.01e-9]) == [True, False]
    assert stalled_after(flat, [3.01e-9, 2.99e-9]) == [False, True]
    assert stalled_after(flat, [10e-9, -1e-9]) == [False, True]


def test_a_node_moving_just_past_the_stall_is_not_done():
    ramp = numpy.clip(numpy.arange(41) - 30, 0, None) / 10
    moving = 0.2 + numpy.array([0.9e-3 * ramp, 1.1e-3 * ramp])
    assert stalled_after(moving, [0.0, 0.0]) == [True, False]
    assert stalled_after(moving[::-1], [0.0, 0.0]) == [False, True]


def test_a_crossing_is_done_however_early_it_comes():
    rising = numpy.clip(numpy.arange(41) / 10 * 0.3, 0, 1.8)
    flat = numpy.full(41, 0.2)
    assert stalled_after([rising, flat], [10e-9, 10e-9]) == [True, False]
    assert stalled_after([flat, rising], [10e-9, 10e-9]) == [False, True]
    assert stalled_after([rising, rising[::-1]], [10e-9, 10e-9], rising=False) == [False, True]


# CAPACITOR LENGTH

def scanned(slack_of, least):
    for step in range(round(least / holdoff.GRID), round(holdoff.LONGEST / holdoff.GRID) + 1):
        length = round(step * holdoff.GRID, 3)
        if numpy.min(slack_of(length)) >= 0:
            return length
    return None


def crossing_rows(first, second):
    return lambda length: numpy.array([first(length), second(length)])


@pytest.mark.parametrize("slack_of", [
    lambda length: numpy.array([1e-9 * (length - 2.345)]),
    lambda length: numpy.array([1e-9 * (numpy.sqrt(length) - numpy.sqrt(17.891))]),
    lambda length: numpy.array([numpy.exp(length) - numpy.exp(3.3333)]),
    lambda length: numpy.array([numpy.exp(-3.3333) - numpy.exp(-length)]),
    lambda length: numpy.array([numpy.tanh((length - 29.004) / 0.05)]),
    lambda length: numpy.array([length - 0.2501]),
    lambda length: numpy.array([length - 39.995]),
    crossing_rows(lambda length: 2 * (length - 5.0), lambda length: 0.1 * (length - 9.876)),
    crossing_rows(lambda length: 0.1 * (length - 9.876), lambda length: 2 * (length - 5.0)),
    crossing_rows(lambda length: numpy.sqrt(length) - numpy.sqrt(6.2), lambda length: 0.01 * (length - 6.5)),
    crossing_rows(lambda length: 0.01 * (length - 6.5), lambda length: numpy.sqrt(length) - numpy.sqrt(6.2)),
], ids=["linear", "square_root", "exponential", "saturating", "step", "just_past_the_least",
        "just_short_of_the_longest", "steep_row_first", "steep_row_second", "root_row_first", "root_row_second"])
def test_a_sized_length_is_the_least_on_the_grid(slack_of):
    expected = scanned(slack_of, 0.25)
    assert expected is not None and expected > 0.25
    assert holdoff.size_length(slack_of, 0.25, "the hold-off") == expected


def test_a_least_length_already_enough_is_kept():
    assert holdoff.size_length(lambda length: numpy.array([length - 0.25, 1.0]), 0.25, "the hold-off") == 0.25
    assert holdoff.size_length(lambda length: numpy.array([1.0, length - 0.25]), 0.25, "the hold-off") == 0.25


def test_no_length_long_enough_names_the_label():
    assert holdoff.size_length(lambda length: numpy.array([length - 40.0]), 0.25, "the hold-off") == 40.0
    for slack_of in (lambda length: numpy.array([length - 40.001, 1.0]),
                     lambda length: numpy.array([1.0, length - 40.001])):
        with pytest.raises(GilaError, match=r"^SENSE's least low time: no capacitor up to L = 40 um is long enough$"):
            holdoff.size_length(slack_of, 0.25, "SENSE's least low time")


def test_a_slack_that_is_not_a_number_fails():
    with pytest.raises(GilaError, match=r"^the hold-off: the slack at L = 0\.25 um is nan$"):
        holdoff.size_length(lambda length: numpy.array([numpy.nan]), 0.25, "the hold-off")


# CHANNEL

def transcribed(device, vgs, vds, vsb, w, l, temp):
    ut = 8.617333e-5 * (temp + 273.15)
    n = device["n"]
    vt = device["vt"] + device["gamma"] * (numpy.sqrt(device["phi"] + vsb) - numpy.sqrt(device["phi"])) \
        - device["dibl"] * vds
    forward = numpy.log1p(numpy.exp((vgs - vt) / (2 * n * ut)))
    reverse = numpy.log1p(numpy.exp((vgs - vt - n * vds) / (2 * n * ut)))

    # The overdrive and VDSAT as the model takes them: 2 n UT ln(1 + e^x), and vov / n + 4 UT
    overdrive = 2 * n * ut * forward
    vdsat = overdrive / n + 4 * ut
    effective = vds / (1 + (vds / vdsat) ** 4) ** 0.25
    specific = 2 * n * device["ucox"] * w / l * ut**2
    return (specific * (forward**2 - reverse**2) / (1 + device["theta"] * overdrive + device["theta_vds"] * effective)
            * (1 + device["clm"] * (vds - effective)))


@pytest.mark.parametrize("vsb, temp", [(0.0, 27.0), (0.6, -40.0), (0.3, 125.0)])
def test_the_channel_is_the_ekv_formula(vsb, temp):
    vgs, vds = numpy.meshgrid([-0.2, 0.0, 0.3, 0.5, 0.63, 0.8, 1.2, 1.8],
                              [0.0, 1e-3, 0.01, 0.05, 0.1, 0.3, 0.9, 1.8, 3.3], indexing="ij")
    device = {key: NMOS[key] for key in model.PARAMETERS + ("phi",)}
    found = model.Channel(device, vsb, 1.0, 0.15, temp)(vgs, vds)
    assert numpy.array_equal(found, model.channel(device, vgs, vds, vsb, 1.0, 0.15, temp))
    numpy.testing.assert_allclose(found, transcribed(device, vgs, vds, vsb, 1.0, 0.15, temp), rtol=1e-12, atol=0.0)
    assert numpy.all(found[:, 0] == 0.0) and numpy.all(found[:, 1:] > 0.0)


def test_a_channel_without_a_parameter_fails():
    device = {key: NMOS[key] for key in model.PARAMETERS if key != "gamma"} | {"phi": 0.842}
    with pytest.raises(KeyError):
        model.Channel(device, 0.0, 1.0, 0.15, TEMP)


# NUDGE

def own_differences(nodes, state):
    """Each net's rate moved by its own nudge alone, less its rate."""
    time = numpy.zeros(state.shape[1])
    rates, _ = nodes.rates(time, state)
    found = numpy.empty(state.shape)
    for place in range(state.shape[0]):
        moved = state.copy()
        moved[place] += control.NUDGE
        found[place] = (nodes.rates(time, moved)[0][place] - rates[place]) / control.NUDGE
    everything = (nodes.rates(time, state + control.NUDGE)[0] - rates) / control.NUDGE
    return found, everything


def check_gains(nodes, state, driven):
    gains = nodes.rates(numpy.zeros(state.shape[1]), state)[1]
    alone, together = own_differences(nodes, state)
    assert numpy.all(alone < 0)
    numpy.testing.assert_allclose(gains, alone, rtol=1e-9, atol=0.0)

    # The driven net's rate moves with the other net too, so a gain that saw both nudged would differ
    place = nodes.nets.index(driven)
    assert numpy.all(numpy.abs(together[place] - alone[place]) > 0.1 * numpy.abs(alone[place]))


@pytest.mark.parametrize("order", [["MID", "OUT"], ["OUT", "MID"]])
def test_a_gain_does_not_see_the_gate_net_nudged(order, tmp_path):
    nodes = control.Nodes(buffer(tmp_path), rows(count=2), order, {"IN": numpy.array([0.8, 0.9])}, LEVELS)
    levels = {"MID": [0.7, 1.1], "OUT": [1.0, 0.6]}
    check_gains(nodes, numpy.array([levels[net] for net in order]), "OUT")


@pytest.mark.parametrize("order", [["OUT", "N"], ["N", "OUT"]])
def test_a_gain_does_not_see_the_net_that_a_custom_current_follows_nudged(order):
    custom = {"N": lambda time, state: (state["OUT"] - state["N"]) / 1e4}
    nodes = control.Nodes(inverter(), rows(count=2), order, {"IN": 0.85}, LEVELS, custom=custom, loads={"N": 100e-15})
    levels = {"OUT": [0.9, 1.2], "N": [0.2, 1.5]}
    check_gains(nodes, numpy.array([levels[net] for net in order]), "N")


# EVERY POINT AT ONCE

def pulse_at(keys):
    """The pulse figures of the committed design at the given (corner, temp, rvcr) rows, one array for all."""
    table = spec.load(ROOT / "specs" / "default.toml")
    fits = size.Fits(CASES / "fit", table["corners"])
    points = {name: design.load(ROOT / "design" / f"{name}.json") for name in control.CELLS}
    rows = control.Rows(fits, keys)
    circuit = control.Circuit(points)
    run = control.Pulse(table, rows, circuit, control.Trigger(rows, points["gila_schmitt"], table["vdd"]),
                        control.vtunes(table, rows, circuit))
    run.set()
    return run.figures()


def committed(key, figure):
    corner, temp, setting = key
    return design.load(ROOT / "design" / "gila_fe.json")["predictions"][point_name(corner, {"rvcr": setting, "temp": temp})][figure]


# The two points differ by far more than 1 % in every figure, so rows read against the other point's figures fail
@pytest.mark.parametrize("keys", [[("ss", 125, 1e4), ("ff", -40, 1e5)], [("ff", -40, 1e5), ("ss", 125, 1e4)]])
def test_the_rows_of_one_integration_give_each_point_its_committed_figures(keys):
    found = pulse_at(keys)
    for figure in front_end.PULSE:
        for index, key in enumerate(keys):
            assert found[figure][index] == pytest.approx(committed(key, figure), rel=0.01)
            swapped = committed(keys[1 - index], figure)
            assert found[figure][index] != pytest.approx(swapped, rel=0.01)
