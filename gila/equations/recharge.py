from scipy.optimize import brentq

from gila.equations.quench import drawn, least_width
from gila.errors import GilaError

TOLERANCE = 1e-6  # V, on ANODE


# RECHARGE DEVICE

def device(cases, budget_ns, capacitance_ff, junction_ff_per_um, start, end, least):
    """MR's width: ANODE pulled from start (VDDH) to end (0.1 vex) within budget_ns at every case.

    cases holds (label, MR's current per um with RCH at VDD, the current against it) as functions of ANODE.
    The current against it is the quench device's residue at the sensed point less the VCR's current at its
    weakest setting; counting the residue over the whole fall is pessimistic, since QN keeps rising.
    """
    return drawn(least_width(cases, budget_ns, capacitance_ff, junction_ff_per_um, start, end), least)


def hold_v(device_width, drive_ua, sink_ua, vex, rs_kohm):
    """ANODE's level while an avalanche during recharge feeds (vex - V) / rs against MR and the VCR."""
    def balance(level):
        return 1e3 * (vex - level) / rs_kohm - device_width * drive_ua(level) - sink_ua(level)

    if balance(0.0) <= 0:
        raise GilaError("an avalanche during recharge cannot lift ANODE off VSS")
    return brentq(balance, 0.0, vex, xtol=TOLERANCE)


# RCH PULSE

def width(anode, det, margin, timed=0.0):
    """(RCH width in s that the pulse needs, the trigger's return in s), each with one entry per row.

    The return is ANODE falling from its start to the down shifter's threshold, then the pull-up charging DET
    from its low level to the trigger's V_HL. It leaves out the trigger's own delay and MD's current while ANODE
    is still near its threshold, so a return timed stage by stage (timed, in s) overrides it where longer. The
    pulse must outlast the return by margin, and must also bring ANODE to its ready level within margin.
    anode is (C(V) in F, the current in A out of ANODE with RCH high, added capacitance in F, start, threshold
    and ready levels in V); det is (C(V) in F, the pull-up's current in A into DET, low level and V_HL in V).
    """
    import numpy

    from gila.equations import holdoff

    capacitance, sunk, added, start, detect, ready = anode
    det_capacitance, pulled, low, v_hl = det

    def loaded(level):
        return capacitance(level) + added

    back = holdoff.charge_time(sunk, loaded, start, detect) + holdoff.charge_time(pulled, det_capacitance, low, v_hl)
    back = numpy.maximum(back, timed)
    discharge = holdoff.charge_time(sunk, loaded, start, ready)
    return margin * numpy.maximum(back, discharge), back
