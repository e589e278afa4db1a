from gila.errors import GilaError
from gila.layout.magic import Mos, Tap, nanometres
from gila.layout.route import TwoRows

CELL = "gila_inverter"


def transistor(name, devices, nets, where):
    if name not in devices:
        raise GilaError(f"{where}: devices.{name} is missing")
    device = devices[name]
    try:
        return Mos(name, device["model"], nanometres(device["w"]), nanometres(device["l"]), device["nf"], nets[name])
    except GilaError as error:
        raise GilaError(f"{where}: devices.{error}") from None


def draw(point, where, nets, ports):
    """The PMOS beside its well tap above, the NMOS beside its substrate tap below."""
    upper = transistor("MP", point["devices"], nets, where)
    lower = transistor("MN", point["devices"], nets, where)
    return TwoRows(CELL, [Tap("n", upper.nets["b"]), upper], [Tap("p", lower.nets["b"]), lower], ports).draw()
