import math

import pytest

from gila.equations import schmitt
from gila.errors import GilaError

FLAT = {"vt": 0.45, "gamma": 0.0, "phi": 0.8}
PFLAT = {"vt": 0.60, "gamma": 0.0, "phi": 0.8}
WIDTHS = {"MN1": 4.0, "MN2": 4.0, "MN3": 1.0, "MP1": 1.0, "MP2": 1.0, "MP3": 1.0}
SIGMAS = {name: 0.010 for name in WIDTHS}


# HAND CALCULATION
# Saturated form with k = sqrt(beta1 / beta3): V_HL = (VDD + k VT1 + VT2 - VT3) / (1 + k).
# N side k = 2: (1.8 + 0.9) / 3 = 0.900 V. P side k = 1: V_LH = 1.8 - (1.8 + 0.6) / 2 = 0.600 V.
def test_thresholds_match_hand_calculation():
    figures = schmitt.predict(1.8, FLAT, PFLAT, WIDTHS, 0.5, SIGMAS)
    assert figures["v_hl_mv"] == pytest.approx(900.0, abs=0.5)
    assert figures["v_lh_mv"] == pytest.approx(600.0, abs=0.5)
    assert figures["hysteresis_mv"] == pytest.approx(300.0, abs=1.0)


def test_closed_form_agrees_with_solver():
    assert schmitt.saturated(1.8, 0.45, 0.45, 0.45, 2.0) == pytest.approx(0.9)
    assert schmitt.threshold(1.8, FLAT, 4.0) == pytest.approx(0.9, abs=1e-4)


# Sensitivities k/(1+k), 1/(1+k), -1/(1+k): at k = 2 sigma = 10 mV * sqrt(4 + 1 + 1) / 3.
def test_sigma_matches_hand_calculation():
    figures = schmitt.predict(1.8, FLAT, PFLAT, WIDTHS, 0.5, SIGMAS)
    assert figures["sigma_v_hl_mv"] == pytest.approx(10.0 * math.sqrt(6) / 3, rel=0.02)
    assert figures["sigma_v_lh_mv"] == pytest.approx(10.0 * math.sqrt(3) / 2, rel=0.02)


# Only VT2 - VT3 enters, so equal shifts of the middle and feedback devices cancel.
def test_middle_and_feedback_shifts_cancel():
    plain = schmitt.threshold(1.8, FLAT, 4.0)
    assert schmitt.threshold(1.8, FLAT, 4.0, (0.0, 0.02, 0.02)) == pytest.approx(plain, abs=5e-4)
    assert schmitt.threshold(1.8, FLAT, 4.0, (0.0, 0.02, 0.0)) == pytest.approx(plain + 0.02 / 3, abs=5e-4)


def test_no_switching_point_is_an_error():
    with pytest.raises(GilaError, match="no switching point"):
        schmitt.threshold(1.8, dict(FLAT, vt=1.9), 1.0)


# SIZING
SPEC = {"vdd": 1.8, "corners": ["tt", "ss"], "temperatures": [27],
        "schmitt": {"hysteresis_min_mv": 150, "hysteresis_margin": 1.5, "sigma_max_mv": 15,
                    "length_um": 0.5, "width_min_um": 1.0, "widths_um": [1.0, 2.0]}}


def devices(nmos_vt=0.45, pmos_vt=0.60):
    def device_at(kind, corner, temp, length):
        vt = nmos_vt if kind.startswith("n") else pmos_vt
        return {"vt": vt + (0.05 if corner == "ss" else 0.0), "gamma": 0.0, "phi": 0.8}
    return device_at


def sigma_table(values):
    return lambda kind, width, length: values[width]


def test_sizing_takes_smallest_feasible():
    widths, table = schmitt.size(SPEC, devices(), sigma_table({1.0: 0.010, 2.0: 0.007}))
    assert widths == {"MN1": 1.0, "MN2": 1.0, "MN3": 1.0, "MP1": 1.0, "MP2": 1.0, "MP3": 1.0}
    assert set(table) == {("tt", 27), ("ss", 27)}


# At k = 1 sigma is sqrt(3)/2 sigma VT: 17.3 mV at 1 um is just past 15 mV, 14.7 mV at 2 um just inside.
def test_sizing_rejects_sigma_just_past_target():
    widths, table = schmitt.size(SPEC, devices(), sigma_table({1.0: 0.0200, 2.0: 0.0170}))
    assert max(max(row["sigma_v_hl_mv"], row["sigma_v_lh_mv"]) for row in table.values()) <= 15
    assert widths["MN1"] == 2.0 and widths["MP1"] == 2.0


def test_sizing_fails_when_nothing_holds():
    with pytest.raises(GilaError, match="no trigger"):
        schmitt.size(SPEC, devices(), sigma_table({1.0: 0.030, 2.0: 0.025}))


# Hysteresis at k = 1 is (VTn + VTp) / 2: 224 mV at the worst point is just under 1.5 x 150 mV.
def test_sizing_rejects_hysteresis_just_under_floor():
    spec = dict(SPEC, corners=["tt"], schmitt=dict(SPEC["schmitt"], widths_um=[1.0]))
    with pytest.raises(GilaError, match="no trigger"):
        schmitt.size(spec, devices(0.224, 0.224), sigma_table({1.0: 0.001}))
    widths, _ = schmitt.size(spec, devices(0.226, 0.226), sigma_table({1.0: 0.001}))
    assert widths["MN1"] == 1.0
