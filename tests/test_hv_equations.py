import copy
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from gila import design, kit, render, sim, size, spec, tomlfile
from gila.equations import hv, quench, recharge, schmitt, shifters, vcr
from gila.errors import GilaError

ROOT = Path(__file__).resolve().parents[1]
FITS = size.Fits(ROOT / "tests" / "cases" / "fit", ["tt", "ss", "ff"])
CELL = SimpleNamespace(name=hv.CELL, section="hv", template=ROOT / "gila" / "templates" / "gila_hv.spice.j2")
NMOS, PMOS = hv.NMOS.name, hv.PMOS.name


def full_spec():
    return tomlfile.read(ROOT / "specs" / "default.toml", "no default specification")


def trigger(v_lh_mv=500.0):
    """A trigger's design point: six 1 x 0.5 um devices and one V_LH at every point."""
    points = {f"{corner} temp={temp}": {"hyst.v_lh_mv": v_lh_mv} for corner in ("tt", "ss", "ff")
              for temp in (-40, 27, 125)}
    return {"devices": {name: {"w": 1.0, "l": 0.5} for name in schmitt.NAMES}, "predictions": points}


def sized(table, point=None):
    return hv.design(table, FITS, CELL, {"gila_schmitt": point or trigger()})


@pytest.fixture(scope="module")
def default():
    table = full_spec()
    return table, sized(table)


def worst(point, key):
    return max(row[key] for row in point["model"]["points"].values())


# VCR

@pytest.fixture(scope="module")
def spice_r(tmp_path_factory):
    """R of one nfet_g5v0d10v5 (W 0.9, L 1) at VGS = 3.3 V and VDS = 0.1 V, tt and 27 C, from one operating point."""
    folder = tmp_path_factory.mktemp("vcr")
    deck = "\n".join([
        "* hv equations: one VCR operating point", f".lib {kit.library()} {kit.section('tt')}", ".option gmin=1e-18",
        "Vd d 0 0.1", "Vg g 0 3.3", f"Xvcr d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1 {render.junctions(0.9)}",
        ".control", "option temp=27", "op", "let r_kohm = 1e-3*v(d)/(-i(vd))", "print r_kohm", ".endc", ".end", ""])
    run = sim.run({"vcr": deck}, folder, parallel=1)["vcr"]
    return run.values(["r_kohm"])["r_kohm"]


def test_vcr_r_matches_the_triode_equation_and_ngspice(spice_r):
    fitted = FITS.device(NMOS, "tt", 27, 1.0)
    overdrive = 3.3 - fitted["vt"]
    by_hand = 1e-3 * (1 + fitted["theta"] * overdrive) / (fitted["ucox"] * 0.9 / 1.0 * overdrive)
    predicted = vcr.r_kohm(fitted, 0.9, 1.0, 3.3, 27)
    assert predicted == pytest.approx(by_hand, rel=0.1)

    # The fit reads the deep-triode current low (a listed miss), so R comes out high and r_min_margin is not
    # spent on the model here
    error = predicted / spice_r - 1
    print(f"VCR at tt 27 C, VTUNE 3.3 V: {predicted:.3f} kOhm predicted, {spice_r:.3f} kOhm in ngspice, {error:+.1%}")
    assert 0 < error < 0.4


def test_vtune_for_inverts_r_and_refuses_a_setting_out_of_reach():
    fitted = FITS.device(NMOS, "ss", 125, 1.0)
    low, high = (vcr.vtune_for(target, fitted, 0.9, 1.0, 125, 3.3) for target in (10, 100))
    assert fitted["vt"] < high < low < 3.3
    assert vcr.r_kohm(fitted, 0.9, 1.0, low, 125) == pytest.approx(10, rel=1e-4)
    assert vcr.r_kohm(fitted, 0.9, 1.0, high, 125) == pytest.approx(100, rel=1e-4)
    with pytest.raises(GilaError, match=r"reaches only 12\.\d\d kOhm at VTUNE = 3.3 V, not 10 kOhm"):
        vcr.vtune_for(10, fitted, 0.65, 1.0, 125, 3.3)


def test_vcr_width_is_the_least_on_the_grid():
    conditions = [(FITS.device(NMOS, corner, 125, 1.0), 1.0, 125, 3.3) for corner in ("tt", "ss")]
    r_max = vcr.r_kohm(conditions[1][0], 0.9, 1.0, 3.3, 125)
    assert vcr.width_um(conditions, r_max * 1.0001, 0.42) == 0.9
    assert vcr.width_um(conditions, r_max * 0.9999, 0.42) == 0.91
    assert vcr.width_um(conditions[::-1], r_max * 0.9999, 0.42) == 0.91


# QUENCH

def test_quench_width_is_c_dv_over_i():
    # Constant currents: (C + j W) dV / (W i - I_vcr) = t, solved for W by hand
    capacitance, junction, swing, budget, per_um, sink = 100.0, 0.67, 0.5, 0.3, 100.0, 50.0
    by_hand = (capacitance * swing / budget + sink) / (per_um - junction * swing / budget)
    case = [("flat", lambda level: per_um + 0 * level, lambda level: sink + 0 * level)]
    assert quench.least_width(case, budget, capacitance, junction, 2.0, 2.5) == pytest.approx(by_hand, rel=1e-5)
    assert quench.width_um(case, budget, capacitance, junction, 2.0, 2.5, 0.42) == math.ceil(by_hand * 100) / 100


def test_quench_width_from_fitted_devices_matches_a_hand_calculation():
    pmos, vcr_fit = FITS.device(PMOS, "ss", 125, 0.5), FITS.device(NMOS, "ss", 125, 1.0)
    vtune = vcr.vtune_for(10, vcr_fit, 0.9, 1.0, 125, 3.3)
    per_um = vcr.ua(pmos, 3.3, 3.3 - 2.25, 1.0, 0.5, 125)
    sink = vcr.current_ua(vtune, 2.25, vcr_fit, 0.9, 1.0, 125)
    by_hand = (105.0 * 0.5 / 0.3 + sink) / (per_um - 0.67 * 0.5 / 0.3)
    case = [("ss 125", lambda level: vcr.ua(pmos, 3.3, 3.3 - level, 1.0, 0.5, 125),
             lambda level: vcr.current_ua(vtune, level, vcr_fit, 0.9, 1.0, 125))]
    assert quench.width_um(case, 0.3, 105.0, 0.67, 2.0, 2.5, 0.42) == pytest.approx(by_hand, rel=0.1)


def test_a_stalled_node_and_a_budget_under_the_junction_floor():
    case = [("weak", lambda level: 10.0 + 0 * level, lambda level: 50.0 + 0 * level)]
    assert quench.slew_ns(4.0, 100.0, 0.67, *case[0][1:], 2.0, 2.5) is None
    assert quench.slew_ns(5.1, 100.0, 0.67, *case[0][1:], 2.0, 2.5) > 0
    floor = 0.67 * 0.5 / 10.0
    with pytest.raises(GilaError, match="at weak the device's own junction alone takes"):
        quench.least_width(case, floor * 0.999, 100.0, 0.67, 2.0, 2.5)
    assert quench.least_width(case, floor * 1.5, 100.0, 0.67, 2.0, 2.5) > 5.0


def test_a_quench_device_too_narrow_is_refused_not_written(monkeypatch, default):
    # One eighth of the width that the equation needs cannot hold the SPAD under breakdown
    table, _ = default
    original = quench.least_width
    monkeypatch.setattr(quench, "least_width", lambda *arguments: original(*arguments) / 8)
    with pytest.raises(GilaError, match=r"quench: at .* with VTUNE = VDDH, MQ \(W = 0.47 um\)"):
        sized(table)


# RECHARGE

def test_recharge_width_matches_a_hand_calculation():
    # Saturation current down to VDSsat, then an RC tail to 0.2 V through the device's triode conductance
    fitted = FITS.device(NMOS, "ss", 125, 0.5)
    saturation = vcr.ua(fitted, 1.8, 3.3, 1.0, 0.5, 125)
    conductance = vcr.ua(fitted, 1.8, 0.01, 1.0, 0.5, 125) / 0.01
    knee = saturation / conductance
    per_width = (3.3 - knee) / saturation + math.log(knee / 0.2) / conductance
    by_hand = 105.0 * per_width / (1.5 - 0.67 * per_width)
    case = [("ss 125", lambda level: vcr.ua(fitted, 1.8, level, 1.0, 0.5, 125), lambda level: 0 * level)]
    width = recharge.device(case, 1.5, 105.0, 0.67, 3.3, 0.2, 0.42)
    assert width == pytest.approx(by_hand, rel=0.25)


def test_recharge_width_counts_what_opposes_it():
    case = [("flat", lambda level: 100.0 + 0 * level, lambda level: 20.0 + 0 * level)]
    by_hand = (100.0 * 3.1 / 1.5 + 20.0) / (100.0 - 0.67 * 3.1 / 1.5)
    assert recharge.device(case, 1.5, 100.0, 0.67, 3.3, 0.2, 0.42) == math.ceil(by_hand * 100) / 100


def test_hold_level_balances_the_avalanche():
    level = recharge.hold_v(2.0, lambda level: 100.0, lambda level: 50.0, 2.0, 1.0)
    assert level == pytest.approx(2.0 - 0.25, abs=1e-5)
    with pytest.raises(GilaError, match="cannot lift ANODE"):
        recharge.hold_v(30.0, lambda level: 100.0, lambda level: 0.0, 2.0, 1.0)


# SHIFTERS

def test_up_shifter_ratio_in_both_orders():
    assert shifters.overpowers(300.0, 100.0, 3.0) is None
    assert "under the ratio 3" in shifters.overpowers(100.0, 300.0, 3.0)
    assert shifters.overpowers(300.1, 100.0, 3.0) is None
    assert shifters.overpowers(299.9, 100.0, 3.0) is not None
    assert shifters.up_width([("a", 100.0, 50.0), ("b", 80.0, 50.0)], 3.0, 0.42) == 1.88
    assert shifters.up_width([("b", 80.0, 50.0), ("a", 100.0, 50.0)], 3.0, 0.42) == 1.88


@pytest.mark.parametrize("garbled", [(float("nan"), 100.0), (-1.0, 100.0), (300.0, 0.0), (None, 100.0)])
def test_up_shifter_ratio_refuses_garbled_currents(garbled):
    with pytest.raises(GilaError, match="up shifter: the (NMOS|PMOS) figure"):
        shifters.overpowers(*garbled, 3.0)


def test_down_shifter_width_takes_the_slower_case_in_either_order():
    fast = ("fast", 17.0, lambda level: 200.0 + 0 * level, lambda level: 10.0 + 0 * level, 1.8, 0.5)
    slow = ("slow", 17.0, lambda level: 100.0 + 0 * level, lambda level: 10.0 + 0 * level, 1.8, 0.5)
    assert shifters.down_width([fast, slow], 0.2, 0.67, 0.42) == shifters.down_width([slow, fast], 0.2, 0.67, 0.42)
    assert shifters.down_width([slow], 0.2, 0.67, 0.42) > shifters.down_width([fast], 0.2, 0.67, 0.42)


def test_sense_width_just_past_the_fraction():
    def fraction(width):
        return 0.1 / width

    assert shifters.sense_width(fraction, 0.25, 0.42, "sense") == 0.42
    assert shifters.sense_width(fraction, 0.2 * 1.0001, 0.42, "sense") == 0.5
    assert shifters.sense_width(fraction, 0.2 * 0.9999, 0.42, "sense") == 0.51
    with pytest.raises(GilaError, match="sense: no replica within"):
        shifters.sense_width(lambda width: float("nan"), 0.2, 0.42, "sense")


def test_a_level_that_is_never_reached_is_an_error():
    with pytest.raises(GilaError, match="never reaches 500 uA between 0 and 3.3 V"):
        shifters.level(lambda value: 10.0 * value, 500.0, 0.0, 3.3, "down shifter")


# THE CELL

def test_default_sizes_hold_every_budget(default):
    table, point = default
    section, front_end = table["hv"], table["front_end"]
    assert set(point["devices"]) == set(render.nets(CELL))
    for name, device in point["devices"].items():
        assert device["w"] >= 0.42 and design.on_grid(device["w"]) and round(device["w"] * 100, 6) % 1 == 0, name
        assert device["l"] >= 0.5, name
    assert worst(point, "quench_ns") <= section["quench_rise_ns"]
    assert worst(point, "recharge_ns") <= section["recharge_ns"]
    rows = point["model"]["points"].values()
    assert max(row["vcr"]["r_min_kohm"] for row in rows) <= front_end["r_min_max_kohm"] / section["r_min_margin"]
    assert min(min(row["avalanche_v"].values()) - row["threshold_v"] for row in rows) >= section["detect_margin_v"]
    assert min(row["ceiling_v"] for row in rows) > front_end["vex_v"]
    assert max(row["sense"]["fraction"] for row in rows) <= section["sense_fraction"]
    assert min(row["up"]["ratio"] for row in rows) >= section["shifter_ratio"]
    assert all(row["up"]["flip_v"] < table["vdd"] for row in rows)


def test_detection_margin_just_past_the_design_is_refused(default):
    table, point = default
    margin = min(min(row["avalanche_v"].values()) - row["threshold_v"] for row in point["model"]["points"].values())
    under = copy.deepcopy(table)
    under["hv"]["detect_margin_v"] = margin - 2e-3
    assert sized(under)["devices"]["MD"] == point["devices"]["MD"]
    # MD widens first, so a margin past the design's is met by a wider MD or refused with the SPAD named
    over = copy.deepcopy(table)
    over["hv"]["detect_margin_v"] = margin + 2e-3
    assert sized(over)["devices"]["MD"]["w"] > point["devices"]["MD"]["w"]
    far = copy.deepcopy(table)
    far["hv"]["detect_margin_v"] = 1.0
    with pytest.raises(GilaError, match=r"detection: at .* the avalanche holds ANODE at .* rs_kohm = 1 kOhm .*"
                                        r"under hv.detect_margin_v = 1 V, even with MD at W = 20 um"):
        sized(far)


# (label, level, threshold): the avalanche at the lowest setting and at VTUNE = VDDH
@pytest.mark.parametrize("order", [1, -1])
def test_detection_picks_the_least_margin_in_either_order(order):
    cases = [("tt temp=27 at 10 kOhm", 1.95, 1.0), ("ss temp=125 at VTUNE = VDDH", 1.5, 1.25)][::order]
    worst, holds = hv.detection(cases, 0.25)
    assert worst[0] == "ss temp=125 at VTUNE = VDDH" and holds
    worst, holds = hv.detection(cases, 0.25 + 1e-3)
    assert worst[0] == "ss temp=125 at VTUNE = VDDH" and not holds


@pytest.mark.parametrize("order", [1, -1])
def test_detection_margin_at_the_highest_setting_in_either_order(order):
    cases = [("ff temp=-40 at 100 kOhm", 1.25, 1.0), ("ff temp=-40 at VTUNE = VDDH", 1.5, 1.0)][::order]
    assert hv.detection(cases, 0.25) == (("ff temp=-40 at 100 kOhm", 1.25, 1.0), True)
    assert hv.detection(cases, 0.25 + 1e-3)[1] is False
    with pytest.raises(GilaError, match="no case"):
        hv.detection([], 0.2)


# vex R / (R + rs) for a resistive sink: 2 V through 1 kOhm into 4 kOhm settles at 1.6 V
def test_avalanche_level_matches_a_hand_calculation():
    assert hv.avalanche_v(2.0, 1.0, lambda level: 1e3 * level / 4.0) == pytest.approx(1.6, abs=1e-5)
    assert hv.avalanche_v(2.0, 5.0, lambda level: 1e3 * level / 4.0) == pytest.approx(2.0 * 4 / 9, abs=1e-5)


def test_a_quench_target_at_vddh_is_refused():
    table = full_spec()
    table["front_end"]["vex_v"] = 2.8
    with pytest.raises(GilaError, match=r"quench: vex_v \+ 0.5 V = 3.3 V, .* does not lie below vddh_v = 3.3 V"):
        sized(table)


def test_vtune_headroom_just_past_the_design_is_refused(default):
    table, point = default
    headroom = min(row["vcr"]["vtune_v"]["100"] - row["vcr"]["vt_v"] for row in point["model"]["points"].values())
    under = copy.deepcopy(table)
    under["hv"]["vtune_headroom_v"] = headroom - 1e-3
    sized(under)
    over = copy.deepcopy(table)
    over["hv"]["vtune_headroom_v"] = headroom + 1e-3
    with pytest.raises(GilaError, match=r"within hv.vtune_headroom_v"):
        sized(over)


def test_a_missing_front_end_key_or_trigger_is_named():
    table = full_spec()
    del table["front_end"]["vex_v"]
    with pytest.raises(GilaError, match=r"no front_end.vex_v"):
        sized(table)
    table = full_spec()
    table["control"]["pullup_length_um"] = 0.7
    with pytest.raises(GilaError, match=r"control.pullup_length_um = 0.7 um lies between the fitted lengths"):
        sized(table)
    with pytest.raises(GilaError, match=r"after gila_schmitt, whose design point is missing"):
        hv.design(full_spec(), FITS, CELL, {})
    point = trigger()
    del point["predictions"]["ss temp=125"]
    with pytest.raises(GilaError, match=r"predicts no V_LH at ss temp=125"):
        sized(full_spec(), point)


# GARBLED SECTION

def size_into(path, out):
    """The size command's order for this cell alone: load, size, then write."""
    loaded = spec.load(path, {hv.CELL: SimpleNamespace(section="hv", equations=hv)})
    loaded |= {name: full_spec()[name] for name in ("front_end", "control")}
    design.save(Path(out) / f"{hv.CELL}.json", sized(loaded))


@pytest.mark.parametrize("line, message", [
    ('quench_rise_ns = "fast"', r"hv.quench_rise_ns = 'fast' must be a number"),
    ("quench_rise_ns = 0.0", r"hv.quench_rise_ns = 0.0 is out of range"),
    ("", r"hv.quench_rise_ns is missing"),
    ("quench_rise_ns = 0.3\nquench_time = 0.3", r"unknown key hv.quench_time"),
])
def test_a_garbled_section_names_the_key_and_writes_nothing(tmp_path, line, message):
    # The top keys and the [hv] section of the default, one line changed
    text = (ROOT / "specs" / "default.toml").read_text()
    top = text[:text.index("\n[")]
    section = re.search(r"(?ms)^\[hv\]\n.*?(?=^\[|\Z)", text)[0]
    text = top + "\n" + re.sub(r"(?m)^quench_rise_ns = .*$", line, section)
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    out = tmp_path / "design"
    with pytest.raises(GilaError, match=message):
        size_into(path, out)
    assert not out.exists()


@pytest.mark.parametrize("key, value, message", [
    ("vcr_length_um", 0.75, r"vcr_length_um = 0.75 um is not a fitted length of nfet_g5v0d10v5 \(0.5, 1 um\)"),
    ("sense_length_um", 0.7, r"sense_length_um = 0.7 um is not a fitted length .* nor above the longest"),
    ("length_um", 0.505, r"length_um = 0.505 is off the 0.01 um drawing grid"),
])
def test_check_spec_names_the_key(key, value, message):
    section = copy.deepcopy(full_spec()["hv"])
    assert hv.check_spec(section) is None
    section[key] = value
    assert re.search(message, hv.check_spec(section))
