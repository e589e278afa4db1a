import numpy
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from gila import model
from gila.equations import schmitt
from gila.errors import GilaError

NMOS = {"vt": 0.63, "n": 1.41, "ucox": 3.3e-4, "theta": 0.8, "theta_vds": -0.5, "gamma": 0.43, "phi": 0.842,
        "dibl": 0.005, "clm": 0.1}
PMOS = {"vt": 0.90, "n": 1.80, "ucox": 8.6e-5, "theta": 0.6, "theta_vds": -1.4, "gamma": 0.42, "phi": 0.842,
        "dibl": 0.0, "clm": 0.14}
EVEN = {name: 1.0 for name in schmitt.NAMES}
WIDE = {"MN1": 2.0, "MN2": 2.0, "MN3": 1.0, "MP1": 1.0, "MP2": 1.0, "MP3": 2.0}
SIGMAS = {name: 0.010 for name in schmitt.NAMES}


# SECOND CALCULATION
# An independent solve of the same netlist, written out node by node: for each output level, nested bisection
# for VIN with nmid and pmid in equilibrium, and the folds found by a bounded search near each rail.

def by_hand(nmos, pmos, widths, vout, temp=27.0, vdd=1.8):
    def n(name, gate, drain, source):
        return float(model.current(nmos, gate, drain, source, widths[name], 0.5, temp))

    def p(name, gate, drain, source):
        return -float(model.current(pmos, vdd - gate, vdd - drain, vdd - source, widths[name], 0.5, temp))

    def out_current(vin):
        nmid = brentq(lambda x: n("MN2", vin, vout, x) + n("MN3", vout, vdd, x) - n("MN1", vin, x, 0.0), 0.0, vdd,
                      xtol=1e-13)
        pmid = brentq(lambda x: p("MP2", vin, vout, x) + p("MP3", vout, 0.0, x) - p("MP1", vin, x, vdd), 0.0, vdd,
                      xtol=1e-13)
        return -p("MP2", vin, vout, pmid) - n("MN2", vin, vout, nmid)

    return brentq(out_current, 0.0, vdd, xtol=1e-12)


@pytest.mark.parametrize("widths", [EVEN, WIDE])
def test_thresholds_match_a_second_calculation(widths):
    figures = schmitt.predict(1.8, NMOS, PMOS, widths, 0.5, 27.0, SIGMAS)
    high = -minimize_scalar(lambda vout: -by_hand(NMOS, PMOS, widths, vout), bounds=(1.70, 1.7999), method="bounded",
                            options={"xatol": 1e-7}).fun
    low = minimize_scalar(lambda vout: by_hand(NMOS, PMOS, widths, vout), bounds=(0.0001, 0.10), method="bounded",
                          options={"xatol": 1e-7}).fun
    assert figures["v_hl_mv"] == pytest.approx(1e3 * high, abs=0.3)
    assert figures["v_lh_mv"] == pytest.approx(1e3 * low, abs=0.3)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * (high - low), abs=0.5)
    assert figures["v_hl_mv"] > figures["v_lh_mv"]


# A trigger whose PMOS mirror its NMOS switches symmetrically: V_HL + V_LH = VDD, and both sigmas agree.
def test_mirror_trigger_is_symmetric():
    figures = schmitt.predict(1.8, NMOS, NMOS, WIDE | {"MP1": 2.0, "MP2": 2.0, "MP3": 1.0}, 0.5, 27.0, SIGMAS)
    assert figures["v_hl_mv"] + figures["v_lh_mv"] == pytest.approx(1800.0, abs=0.05)
    assert figures["sigma_v_hl_mv"] == pytest.approx(figures["sigma_v_lh_mv"], rel=1e-3)


# The sigma of each threshold is the root sum of squares of each device's slope times its sigma VT.
def test_sigma_sums_the_device_slopes():
    plain = schmitt.predict(1.8, NMOS, PMOS, EVEN, 0.5, 27.0, SIGMAS)
    squares_hl = squares_lh = 0.0
    for name in schmitt.NAMES:
        alone = schmitt.predict(1.8, NMOS, PMOS, EVEN, 0.5, 27.0, {other: 0.010 * (other == name) for other in SIGMAS})
        squares_hl += alone["sigma_v_hl_mv"] ** 2
        squares_lh += alone["sigma_v_lh_mv"] ** 2
    assert plain["sigma_v_hl_mv"] == pytest.approx(squares_hl ** 0.5, rel=1e-6)
    assert plain["sigma_v_lh_mv"] == pytest.approx(squares_lh ** 0.5, rel=1e-6)


# A higher VT of the input device MN1 raises V_HL, and one of the feedback device MN3 lowers it.
def test_threshold_slopes_have_the_right_sense():
    def v_hl(offsets):
        trigger = schmitt.Trigger(1.8, NMOS, PMOS, EVEN, 0.5, 27.0, offsets)
        return schmitt.thresholds(trigger, schmitt.folds(trigger, ["27 C"]))[0][0]
    plain = v_hl({})
    assert v_hl({"MN1": 0.01}) > plain + 0.002
    assert v_hl({"MN3": 0.01}) < plain - 0.002


def test_no_switching_point_is_an_error():
    with pytest.raises(GilaError, match="no switching point at 27 C"):
        schmitt.predict(1.8, NMOS, PMOS, EVEN | {"MN3": 1e-4, "MP3": 1e-4}, 0.5, 27.0, SIGMAS)


@pytest.mark.parametrize("order", [1, -1])
def test_candidates_solved_together_match_each_alone(order):
    # A trigger with no fold beside one with a fold, in either order
    candidates = [EVEN | {"MN3": 1e-4, "MP3": 1e-4}, WIDE][::order]
    points = [("27 C", NMOS, PMOS, 27.0)]
    widths = {name: numpy.array([candidate[name] for candidate in candidates]) for name in schmitt.NAMES}
    rows = schmitt.evaluate(1.8, points * 2, widths, 0.5, SIGMAS, skip=True)
    alone = schmitt.evaluate(1.8, points, WIDE, 0.5, SIGMAS)[0]
    assert rows[::order][0] is None
    assert rows[::order][1] == pytest.approx(alone, abs=1e-6)


# SIZING
SPEC = {"vdd": 1.8, "corners": ["tt", "ss"], "temperatures": [27],
        "schmitt": {"hysteresis_min_mv": 150, "hysteresis_margin": 1.5, "sigma_max_mv": 15,
                    "length_um": 0.5, "width_min_um": 1.0, "widths_um": [1.0, 2.0]}}


def devices(shift=0.0):
    def device_at(kind, corner, temp, length):
        fitted = NMOS if kind.startswith("n") else PMOS
        return fitted | {"vt": fitted["vt"] + shift + (0.02 if corner == "ss" else 0.0)}
    return device_at


def sigma_table(values):
    return lambda kind, width, length: values[width]


def worst(table, key):
    return max(max(row["sigma_v_hl_mv"], row["sigma_v_lh_mv"]) for row in table.values()) if key == "sigma" else \
        min(row["hysteresis_mv"] for row in table.values())


def test_sizing_takes_smallest_feasible():
    widths, table = schmitt.size(SPEC, devices(), sigma_table({1.0: 0.010, 2.0: 0.007}))
    assert widths == EVEN
    assert set(table) == {("tt", 27), ("ss", 27)}


def test_sizing_rejects_sigma_just_past_target():
    # Find the all-1 um sigma, then ask for just under and just over it
    _, table = schmitt.size(SPEC, devices(), sigma_table({1.0: 0.010, 2.0: 0.007}))
    sigma = worst(table, "sigma")
    over = dict(SPEC, schmitt=dict(SPEC["schmitt"], sigma_max_mv=sigma * 1.001))
    under = dict(SPEC, schmitt=dict(SPEC["schmitt"], sigma_max_mv=sigma * 0.999))
    assert schmitt.size(over, devices(), sigma_table({1.0: 0.010, 2.0: 0.007}))[0] == EVEN
    widths, table = schmitt.size(under, devices(), sigma_table({1.0: 0.010, 2.0: 0.007}))
    assert widths != EVEN and worst(table, "sigma") <= sigma * 0.999


def test_sizing_rejects_hysteresis_just_under_floor():
    _, table = schmitt.size(SPEC, devices(), sigma_table({1.0: 0.001, 2.0: 0.001}))
    floor = worst(table, "hysteresis") / 1.5
    inside = dict(SPEC, schmitt=dict(SPEC["schmitt"], widths_um=[1.0], hysteresis_min_mv=floor * 0.999))
    outside = dict(SPEC, schmitt=dict(SPEC["schmitt"], widths_um=[1.0], hysteresis_min_mv=floor * 1.001))
    assert schmitt.size(inside, devices(), sigma_table({1.0: 0.001}))[0] == EVEN
    with pytest.raises(GilaError, match=r"holds \d+ mV of hysteresis \(schmitt.hysteresis_min_mv"):
        schmitt.size(outside, devices(), sigma_table({1.0: 0.001}))


def test_refusal_names_the_sigma_target_when_hysteresis_holds():
    spec = dict(SPEC, schmitt=dict(SPEC["schmitt"], widths_um=[1.0]))
    with pytest.raises(GilaError, match=r"holds the hysteresis also holds 15 mV of sigma \(schmitt.sigma_max_mv\)"):
        schmitt.size(spec, devices(), sigma_table({1.0: 0.030}))


@pytest.mark.parametrize("order", [[1.0, 2.0], [2.0, 1.0]])
def test_least_area_wins_in_either_order(order):
    spec = dict(SPEC, schmitt=dict(SPEC["schmitt"], widths_um=order))
    widths, _ = schmitt.size(spec, devices(), sigma_table({1.0: 0.010, 2.0: 0.007}))
    assert widths == EVEN


# THRESHOLDS ON A RAMP
# The bench ramps 0 to 1.8 V in 20 us into 5 fF. On the ramp the output lags the static fold, so V_HL rises and
# V_LH falls, the more so the faster the ramp.

def thresholds_on(ramp, widths=EVEN, temp=27.0):
    trigger = schmitt.Trigger(1.8, NMOS, PMOS, widths, 0.5, temp)
    where = schmitt.folds(trigger, [f"{temp:g} C"])
    conditions = None if ramp is None else (1.8 / ramp, schmitt.output_capacitance(widths, 0.5, 5e-15))
    return [float(value[0]) for value in schmitt.thresholds(trigger, where, conditions)]


def test_a_faster_ramp_moves_both_thresholds_outwards():
    static, slow, bench = thresholds_on(None), thresholds_on(1e-3), thresholds_on(20e-6)
    assert static[0] < slow[0] < bench[0]
    assert static[1] > slow[1] > bench[1]


# Hand calculation: 5 fF + 2/3 x 3.9 x 8.854e-12 / 4.148e-9 F/m2 x 0.5 um x (1 + 1) um = 5 + 5.55 = 10.55 fF.
# An AC analysis of the 1 um trigger at its V_HL fold in ngspice gave 9.5 to 11.2 fF from -40 to 125 C.
def test_output_capacitance_matches_hand_calculation():
    assert schmitt.output_capacitance(EVEN, 0.5, 5e-15) == pytest.approx(10.55e-15, rel=1e-3)


# Second calculation: C dVout/dt = I(VIN(t), Vout) integrated in time by scipy's stiff solver from the static fold,
# with VIN rising at the bench's rate, until the output falls through VDD/2.
@pytest.mark.parametrize("temp", [-40.0, 27.0])
def test_ramp_threshold_matches_a_time_integration(temp):
    trigger = schmitt.Trigger(1.8, NMOS, PMOS, EVEN, 0.5, temp)
    windows = schmitt.folds(trigger, ["C"])[1]
    fold_in, fold_out = (float(value[0]) for value in schmitt.extreme(trigger, windows, +1))
    rate, capacitance = 1.8 / 20e-6, schmitt.output_capacitance(EVEN, 0.5, 5e-15)

    def slope(time, state):
        vin = numpy.array([[fold_in + rate * time]])
        return [float(schmitt.output_current(trigger, vin, numpy.array([[state[0]]]))[0, 0]) / capacitance]

    def crossing(time, state):
        return state[0] - 0.9
    crossing.terminal = True
    solved = solve_ivp(slope, (0.0, 20e-6), [fold_out], method="BDF", events=crossing, rtol=1e-6, atol=1e-9)
    assert solved.t_events[0].size == 1
    expected = fold_in + rate * solved.t_events[0][0]
    assert thresholds_on(20e-6, temp=temp)[0] == pytest.approx(expected, abs=2e-3)
