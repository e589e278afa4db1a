from gila.errors import GilaError
from gila.layout.magic import Tap
from gila.layout.route import TwoRows, smallest, transistors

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
    items = transistors([name for name in names if name != "tap"], devices, nets, where)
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
    def rows(upper, lower):
        return TwoRows(CELL, row(upper, point["devices"], nets, where), row(lower, point["devices"], nets, where), ports).draw()

    return smallest(CELL, FLOORPLANS, rows)
