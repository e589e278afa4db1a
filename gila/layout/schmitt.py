from gila.errors import GilaError
from gila.layout.magic import Mos, Tap, nanometres
from gila.layout.route import TwoRows

CELL = "gila_schmitt"

# FLOORPLANS
# Rows from left to right, PMOS above. The smallest floorplan that routes cleanly is drawn, because
# which one wins changes with the sizes and the feedback nets.
FLOORPLANS = [
    (["tap", "MP3", "MP1", "MP2"], ["tap", "MN3", "MN1", "MN2"]),
    (["tap", "MP1", "MP3", "MP2"], ["tap", "MN1", "MN3", "MN2"]),
    (["MP3", "MP2", "MP1", "tap"], ["tap", "MN1", "MN2", "MN3"]),
]


def row(names, devices, nets, where):
    items = []
    for name in names:
        if name == "tap":
            continue
        if name not in devices:
            raise GilaError(f"{where}: devices.{name} is missing")
        device = devices[name]
        try:
            items.append(Mos(name, device["model"], nanometres(device["w"]), nanometres(device["l"]), device["nf"], nets[name]))
        except GilaError as error:
            raise GilaError(f"{where}: devices.{error}") from None
    bulks = {item.nets["b"] for item in items}
    if len(bulks) != 1:
        raise GilaError(f"{CELL}: {', '.join(item.name for item in items)} share a row but not a bulk net")
    tap = Tap("n" if items[0].model.polarity == "p" else "p", bulks.pop())
    members = iter(items)
    return [tap if name == "tap" else next(members) for name in names]


def draw(point, where, nets, ports):
    """The layout of gila_schmitt for a design point that gila.design.load has read from where.

    nets holds each device's terminal nets, from the rendered netlist, and ports each port's direction and use.
    """
    best, failures = None, []
    for upper, lower in FLOORPLANS:
        rows = row(upper, point["devices"], nets, where), row(lower, point["devices"], nets, where)
        try:
            layout = TwoRows(CELL, *rows, ports).draw()
        except GilaError as error:
            failures.append(str(error))
            continue
        box = layout.bbox()
        if best is None or box.width * box.height < best[0]:
            best = (box.width * box.height, layout)
    if best is None:
        raise GilaError(f"{CELL}: no floorplan routes: {'; '.join(failures)}")
    return best[1]
