import math

import numpy
from scipy.optimize import brentq

from gila import model
from gila.equations.quench import drawn
from gila.errors import GilaError

SENSE_V = 0.1  # V at ANODE, where the bench reads R
LOWEST_V = 0.0  # V, the lowest VTUNE searched
TOLERANCE = 1e-6  # V, on VTUNE


# DEVICE

def ua(device, vgs, vds, w, l, temp):
    """Drain current in uA of a device whose source sits on its bulk, as magnitudes for either polarity.

    vgs or vds may be an array of levels, and the currents then come as an array.
    """
    current = 1e6 * model.channel(device, vgs, vds, 0.0, w, l, temp)
    return float(current) if numpy.ndim(current) == 0 else current


def current_ua(vtune, vanode, device, w, l, temp):
    """Current in uA that the VCR sinks from ANODE, in triode or saturation alike."""
    return ua(device, vtune, vanode, w, l, temp)


def r_kohm(device, w, l, vtune, temp, vanode=SENSE_V):
    """R = V/I into ANODE in kOhm, as the bench reads it.

    Note that the fit reads the thick NMOS low in deep triode (27 % below ngspice at |VGS| = 3.3 V and
    |VDS| = 0.1 V for L = 0.5 um, 18 to 35 % for W = 0.65 um and L = 1 um over the nine points), so this R
    comes out high and R_VCR predicted from it reads above ngspice by about as much.
    """
    current = current_ua(vtune, vanode, device, w, l, temp)
    if not current > 0:
        raise GilaError(f"the VCR conducts no current at VTUNE = {vtune:g} V")
    return 1e3 * vanode / current


def vtune_for(r_target, device, w, l, temp, vmax):
    """VTUNE in V at which R is r_target kOhm; R falls as VTUNE rises, so the top of the range is its least."""
    least = r_kohm(device, w, l, vmax, temp)
    if least > r_target:
        raise GilaError(f"the VCR (W = {w:g} um, L = {l:g} um) reaches only {least:.2f} kOhm at VTUNE = {vmax:g} V, "
                        f"not {r_target:g} kOhm")
    return brentq(lambda vtune: math.log(r_kohm(device, w, l, vtune, temp) / r_target), LOWEST_V, vmax,
                  xtol=TOLERANCE)


# SIZING

def width_um(conditions, r_max, least):
    """Least width on the grid whose R at VTUNE = vmax is at most r_max kOhm at every condition.

    conditions holds (device, l, temp, vmax). R scales as 1/W in the model, so one device of 1 um gives it.
    """
    needed = max(r_kohm(device, 1.0, l, vmax, temp) / r_max for device, l, temp, vmax in conditions)
    return drawn(needed, least)
