import numpy

BOLTZMANN = 8.617333e-5  # eV/K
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


class Channel:
    """A device's drain current as a function of VGS and VDS at a fixed body bias, size and temperature.

    What depends on none of VGS and VDS is taken once, so that a transient that calls it every step for the same
    devices pays only for the rest.
    """

    def __init__(self, device, vsb, w, l, temp):
        self.device = device
        self.ut, self.n = thermal_voltage(temp), device["n"]
        self.scale = 2 * self.n * self.ut
        self.vt = self.body(vsb)
        self.specific = 2 * self.n * device["ucox"] * w / l * self.ut**2

    def body(self, vsb):
        """VT without DIBL at a body bias."""
        device = self.device
        surface = numpy.maximum(device["phi"] + numpy.asarray(vsb, float), SURFACE_FLOOR)
        return device["vt"] + device["gamma"] * (numpy.sqrt(surface) - numpy.sqrt(device["phi"]))

    def __call__(self, vgs, vds, vsb=None):
        """Drain current for VDS >= 0, magnitudes, in A, at the body bias given here or when it was made."""
        device, n, ut, scale = self.device, self.n, self.ut, self.scale
        vgs, vds = (numpy.asarray(value, float) for value in (vgs, vds))
        vt = self.vt if vsb is None else self.body(vsb)
        drive = vgs - (vt - device["dibl"] * vds)
        inverted = softplus(drive / scale)
        forward = inverted**2
        reverse = softplus((drive - n * vds) / scale) ** 2

        # Mobility falls with the overdrive. The VDS term lowers the current in saturation where velocity
        # saturation rules (theta_vds > 0), and raises it where the drain's series resistance does (theta_vds < 0).
        # The floor keeps a negative theta_vds from driving the current through zero.
        overdrive = scale * inverted
        vdsat = overdrive / n + 4 * ut
        effective = vds / numpy.sqrt(numpy.sqrt(1 + numpy.square(numpy.square(vds / vdsat))))  # fourth-power smooth minimum
        degradation = numpy.maximum(1 + device["theta"] * overdrive + device["theta_vds"] * effective, 0.2)
        return self.specific * (forward - reverse) / degradation * (1 + device["clm"] * (vds - effective))

    def terminal(self, gate, drain, source):
        """Current into the drain terminal, terminal voltages from the bulk, n-type sense (a PMOS passes its
        voltages negated and takes the current negated); the terminal at the lower voltage acts as source."""
        gate, drain, source = numpy.broadcast_arrays(*(numpy.asarray(value, float) for value in (gate, drain, source)))
        low, high = numpy.minimum(drain, source), numpy.maximum(drain, source)
        magnitude = self(gate - low, high - low, low)
        return numpy.where(drain >= source, magnitude, -magnitude)


def channel(device, vgs, vds, vsb, w, l, temp):
    """Drain current for VDS >= 0, magnitudes, in A."""
    return Channel(device, vsb, w, l, temp)(vgs, vds)


def current(device, gate, drain, source, w, l, temp):
    """Current into the drain terminal; see Channel.terminal."""
    return Channel(device, 0.0, w, l, temp).terminal(gate, drain, source)
