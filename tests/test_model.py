import math

import numpy
import pytest

from gila import model

DEVICE = {"vt": 0.5, "n": 1.4, "ucox": 300e-6, "theta": 0.5, "theta_vds": 0.1, "gamma": 0.4, "phi": 0.84,
          "dibl": 0.02, "clm": 0.1}
W, L, TEMP = 2.0, 0.5, 27.0


# HAND CALCULATION
# Weak inversion, VGS = VT - 0.4 V, VDS = 1 V, no lateral-field terms: I = 2 n uCox W/L UT^2 exp((VGS - VT + dibl VDS) / n UT),
# with UT = 25.865 mV: 2 * 1.4 * 300e-6 * 4 * 25.865e-3^2 * exp(-0.38 / 0.036211) = 2.248e-6 * 2.770e-5 = 6.226e-11 A.
def test_weak_inversion_matches_hand_calculation():
    ut = 8.617333e-5 * 300.15
    hand = 2 * 1.4 * 300e-6 * 4 * ut**2 * math.exp(-0.38 / (1.4 * ut))
    assert hand == pytest.approx(6.226e-11, rel=1e-3)
    device = DEVICE | {"theta_vds": 0.0, "clm": 0.0}
    assert model.channel(device, 0.1, 1.0, 0.0, W, L, TEMP) == pytest.approx(hand, rel=0.01)


# Strong inversion in triode, VGS = 1.5 V, VDS = 50 mV: VT = 0.5 - 0.02 * 0.05 = 0.499 V, overdrive 1.001 V,
# I = uCox W/L (vov - n VDS / 2) VDS / (1 + theta vov + theta_vds VDS)
#   = 1.2e-3 * 0.966 * 0.05 / (1 + 0.5005 + 0.005) = 3.851e-5 A. A wrong sign of theta gives 1.16e-4 A.
def test_strong_inversion_matches_hand_calculation():
    vov = 1.5 - (0.5 - 0.02 * 0.05)
    hand = 300e-6 * 4 * (vov - 1.4 * 0.05 / 2) * 0.05 / (1 + 0.5 * vov + 0.1 * 0.05)
    assert hand == pytest.approx(3.851e-5, rel=1e-3)
    assert model.channel(DEVICE, 1.5, 0.05, 0.0, W, L, TEMP) == pytest.approx(hand, rel=0.01)


def test_body_effect_raises_threshold():
    # VSB = 1 V: VT rises by 0.4 (sqrt(1.84) - sqrt(0.84)) = 0.1760 V
    assert model.threshold(DEVICE, 0.0, 1.0) - model.threshold(DEVICE, 0.0, 0.0) == pytest.approx(0.1760, abs=1e-4)


# CONTINUITY

def smooth(values):
    """Whether every step of a finely sampled curve is within 2 % of the mean of its two neighbours,
    give or take 0.1 % of the largest step where the steps pass through zero."""
    steps = numpy.diff(values)
    around = (steps[:-2] + steps[2:]) / 2
    return bool((numpy.abs(steps[1:-1] - around) <= 0.02 * numpy.abs(around) + 1e-3 * numpy.abs(steps).max()).all())


def test_current_and_slope_are_continuous_across_inversion_levels():
    vgs = numpy.linspace(0.0, 1.8, 3601)
    for vds in (0.05, 0.3, 1.8):
        current = model.channel(DEVICE, vgs, vds, 0.0, W, L, TEMP)
        slope = numpy.diff(current) / numpy.diff(vgs)
        assert (slope > 0).all()
        assert smooth(numpy.log(current)) and smooth(slope), vds


def test_current_and_slope_are_continuous_across_saturation():
    vds = numpy.linspace(0.001, 1.8, 3600)
    for vgs in (0.3, 0.6, 1.2):
        current = model.channel(DEVICE, vgs, vds, 0.0, W, L, TEMP)
        assert smooth(current) and smooth(numpy.diff(current) / numpy.diff(vds)), vgs


def test_a_kink_is_seen():
    # The check itself: a current with a corner in its slope fails
    vgs = numpy.linspace(0.0, 1.8, 3601)
    kinked = numpy.where(vgs < 0.9, vgs, 2 * vgs - 0.9)
    assert smooth(kinked[:1500]) and not smooth(kinked)


def test_source_and_drain_swap():
    forward = model.current(DEVICE, 1.2, 0.8, 0.1, W, L, TEMP)
    backward = model.current(DEVICE, 1.2, 0.1, 0.8, W, L, TEMP)
    assert forward > 0 and backward == pytest.approx(-forward)
    assert model.current(DEVICE, 1.2, 0.4, 0.4, W, L, TEMP) == 0
