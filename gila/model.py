import numpy

BOLTZMANN = 8.617333e-5  # eV/K
VDSAT_SMOOTHING = 4  # exponent of the smooth minimum of VDS and VDSsat
SURFACE_FLOOR = 0.05  # V, least phi + VSB, so a forward-biased source keeps the root real

# Source-referenced EKV: I = IS (if - ir) / (1 + theta vov + theta_vds vdse) (1 + clm (vds - vdse)),
# IS = 2 n ucox W/L UT^2, if and ir = ln^2(1 + exp((VGS - VT - {0, n VDS}) / 2 n UT)),
# VT = vt + gamma (sqrt(phi + VSB) - sqrt(phi)) - dibl VDS.
PARAMETERS = ("vt", "n", "ucox", "theta", "theta_vds", "gamma", "dibl", "clm")
UNITS = {"vt": "V", "n": "", "ucox": "A/V2", "theta": "1/V", "theta_vds": "1/V", "gamma": "V^0.5", "dibl": "",
         "clm": "1/V", "phi": "V"}


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15)


def softplus(x):
    return numpy.logaddexp(0.0, x)


def threshold(device, vds, vsb):
    """VT at a body and drain bias, with body effect and DIBL."""
    surface = numpy.maximum(device["phi"] + vsb, SURFACE_FLOOR)
    return device["vt"] + device["gamma"] * (numpy.sqrt(surface) - numpy.sqrt(device["phi"])) - device["dibl"] * vds


def channel(device, vgs, vds, vsb, w, l, temp):
    """Drain current for VDS >= 0, magnitudes, in A."""
    vgs, vds, vsb = (numpy.asarray(value, float) for value in (vgs, vds, vsb))
    ut, n = thermal_voltage(temp), device["n"]
    drive = vgs - threshold(device, vds, vsb)
    forward = softplus(drive / (2 * n * ut)) ** 2
    reverse = softplus((drive - n * vds) / (2 * n * ut)) ** 2
    specific = 2 * n * device["ucox"] * w / l * ut**2

    # Mobility falls with the overdrive. The VDS term lowers the current in saturation where velocity
    # saturation rules (theta_vds > 0), and raises it where the drain's series resistance does (theta_vds < 0).
    # The floor keeps a negative theta_vds from driving the current through zero.
    overdrive = 2 * n * ut * softplus(drive / (2 * n * ut))
    vdsat = overdrive / n + 4 * ut
    effective = vds / (1 + (vds / vdsat) ** VDSAT_SMOOTHING) ** (1 / VDSAT_SMOOTHING)
    degradation = numpy.maximum(1 + device["theta"] * overdrive + device["theta_vds"] * effective, 0.2)
    return specific * (forward - reverse) / degradation * (1 + device["clm"] * (vds - effective))


def current(device, gate, drain, source, w, l, temp):
    """Current into the drain terminal, terminal voltages from the bulk, n-type sense (a PMOS passes its
    voltages negated and takes the current negated); the terminal at the lower voltage acts as source."""
    gate, drain, source = numpy.broadcast_arrays(*(numpy.asarray(value, float) for value in (gate, drain, source)))
    low, high = numpy.minimum(drain, source), numpy.maximum(drain, source)
    magnitude = channel(device, gate - low, high - low, low, w, l, temp)
    return numpy.where(drain >= source, magnitude, -magnitude)
