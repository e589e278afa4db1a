from gila.errors import GilaError
from gila.layout.route import RingedRows, smallest, transistors

CELL = "gila_hv"

# FLOORPLANS
# Rows from left to right, the PMOS in their n+ ring above and the NMOS in their p+ ring below. The smallest that
# routes cleanly is drawn.
FLOORPLANS = [
    (["MQ", "MS", "MUP1", "MUP2"], ["MR", "MVCR", "MD", "MUN1", "MUN2", "MSP", "MSD"]),
    (["MQ", "MUP2", "MUP1", "MS"], ["MR", "MVCR", "MD", "MUN1", "MUN2", "MSD", "MSP"]),
    (["MS", "MUP1", "MUP2", "MQ"], ["MSD", "MSP", "MUN2", "MUN1", "MD", "MVCR", "MR"]),
]


def draw(point, where, nets, ports):
    """The layout of gila_hv for a design point that gila.design.load has read from where.

    nets holds each device's terminal nets, from the rendered netlist, and ports each port's direction and use.
    """
    placed = {name for upper, lower in FLOORPLANS for name in upper + lower}
    if extra := sorted(set(point["devices"]) - placed):
        raise GilaError(f"{where}: the floorplans of {CELL} do not place {', '.join(extra)}")

    def rows(upper, lower):
        return RingedRows(CELL, transistors(upper, point["devices"], nets, where),
                          transistors(lower, point["devices"], nets, where), ports).draw()

    return smallest(CELL, FLOORPLANS, rows)
