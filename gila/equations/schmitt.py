import itertools
import math

import sympy
from scipy.optimize import brentq

from gila.errors import GilaError

STEP = 1e-3  # V, offset for the threshold sensitivities

# SATURATED CLOSED FORM
# Input device and feedback device saturated, no body effect, switching where the
# middle device of the stack turns on (Filanovsky and Baltes).
_vin, _vdd, _vt1, _vt2, _vt3, _k = sympy.symbols("v_in v_dd v_t1 v_t2 v_t3 k", real=True)
SATURATED = sympy.solve(sympy.Eq(_k * (_vin - _vt1), _vdd - _vin + _vt2 - _vt3), _vin)[0]
saturated = sympy.lambdify((_vdd, _vt1, _vt2, _vt3, _k), SATURATED)
saturated_gradient = sympy.lambdify((_vdd, _vt1, _vt2, _vt3, _k), [sympy.diff(SATURATED, s) for s in (_vt1, _vt2, _vt3)])


def threshold(vdd, device, beta_ratio, offsets=(0.0, 0.0, 0.0)):
    """Input level, measured from the near rail, at which one side of the trigger switches.

    device holds vt, gamma and phi of the side's transistors, beta_ratio is beta1 / beta3
    (input device over feedback device) and offsets adds a VT shift to devices 1, 2 and 3.
    The input device may be in triode; the middle and feedback devices carry body effect.
    """
    vt0, gamma, phi = device["vt"], device["gamma"], device["phi"]

    def vt(vsb, offset):
        return vt0 + offset + gamma * (math.sqrt(phi + max(vsb, 0.0)) - math.sqrt(phi))

    def middle(vin):
        # Source of the middle device where it just turns on
        return brentq(lambda node: vin - vt(node, offsets[1]) - node, -1.0, vin + 1.0, xtol=1e-9)

    def balance(vin):
        node = max(middle(vin), 0.0)
        overdrive = vin - vt(0.0, offsets[0])
        if overdrive <= 0:
            input_current = 0.0
        elif node >= overdrive:
            input_current = overdrive**2 / 2
        else:
            input_current = overdrive * node - node**2 / 2
        feedback = max(vdd - node - vt(node, offsets[2]), 0.0)
        return beta_ratio * input_current - feedback**2 / 2

    low, high = vt0 + offsets[0] + 1e-6, vdd
    if not balance(low) < 0 < balance(high):
        raise GilaError(f"no switching point between {low:.3f} and {high:.3f} V (vt {vt0:.3f} V, beta ratio {beta_ratio:.3g})")
    return brentq(balance, low, high, xtol=1e-9)


def sigma(vdd, device, beta_ratio, sigmas):
    """Sigma of the threshold from the sigma of VT of devices 1, 2 and 3, by sensitivity."""
    centre = threshold(vdd, device, beta_ratio)
    total = 0.0
    for index, sigma_vt in enumerate(sigmas):
        offsets = [0.0, 0.0, 0.0]
        offsets[index] = STEP
        slope = (threshold(vdd, device, beta_ratio, offsets) - centre) / STEP
        total += (slope * sigma_vt) ** 2
    return math.sqrt(total)


def predict(vdd, nmos, pmos, widths, length, sigmas):
    """V_HL, V_LH, hysteresis and both sigmas in mV at one corner and temperature.

    widths maps MN1..MN3 and MP1..MP3 to um; sigmas maps the same names to sigma VT in V.
    """
    ratio_n = widths["MN1"] / widths["MN3"]
    ratio_p = widths["MP1"] / widths["MP3"]
    v_hl = threshold(vdd, nmos, ratio_n)
    v_lh = vdd - threshold(vdd, pmos, ratio_p)
    return {
        "v_hl_mv": 1e3 * v_hl,
        "v_lh_mv": 1e3 * v_lh,
        "hysteresis_mv": 1e3 * (v_hl - v_lh),
        "sigma_v_hl_mv": 1e3 * sigma(vdd, nmos, ratio_n, [sigmas[name] for name in ("MN1", "MN2", "MN3")]),
        "sigma_v_lh_mv": 1e3 * sigma(vdd, pmos, ratio_p, [sigmas[name] for name in ("MP1", "MP2", "MP3")]),
    }


def size(spec, device_at, sigma_of):
    """Smallest trigger that holds the hysteresis and sigma targets at every point.

    device_at(kind, corner, temp, length) gives a fitted device ("nfet_01v8" or "pfet_01v8"),
    sigma_of(kind, width, length) its fitted sigma VT. Returns (widths, predictions).
    """
    schmitt, vdd = spec["schmitt"], spec["vdd"]
    length = schmitt["length_um"]
    floor = schmitt["hysteresis_min_mv"] * schmitt["hysteresis_margin"]
    points = [(corner, temp) for corner in spec["corners"] for temp in spec["temperatures"]]
    devices = {point: (device_at("nfet_01v8", *point, length), device_at("pfet_01v8", *point, length)) for point in points}

    candidates = []
    for wn1, wn3, wp1, wp3 in itertools.product(schmitt["widths_um"], repeat=4):
        widths = {"MN1": wn1, "MN2": wn1, "MN3": wn3, "MP1": wp1, "MP2": wp1, "MP3": wp3}
        sigmas = {name: sigma_of("nfet_01v8" if name[1] == "N" else "pfet_01v8", width, length) for name, width in widths.items()}
        try:
            table = {point: predict(vdd, *devices[point], widths, length, sigmas) for point in points}
        except GilaError:
            continue
        worst_hysteresis = min(row["hysteresis_mv"] for row in table.values())
        worst_sigma = max(max(row["sigma_v_hl_mv"], row["sigma_v_lh_mv"]) for row in table.values())
        if worst_hysteresis < floor or worst_sigma > schmitt["sigma_max_mv"]:
            continue
        centre = sum(row["v_hl_mv"] + row["v_lh_mv"] for row in table.values()) / (2 * len(table))
        area = sum(widths.values()) * length
        candidates.append((area, abs(centre - 500 * vdd), widths, table))

    if not candidates:
        raise GilaError(f"no trigger in widths {schmitt['widths_um']} um at L = {length} um holds "
                        f"{floor:.0f} mV of hysteresis and {schmitt['sigma_max_mv']} mV of sigma at every point")
    area, _, widths, table = min(candidates, key=lambda item: item[:2])
    return widths, table
