# gila_inverter: two-transistor CMOS inverter in thin oxide at 1.8 V, a toy cell for the tests of the cell table
cell = "gila_inverter"
about = "Inverter that tests/test_cells.py sizes, renders and draws; not part of the front end"
section = "inverter"
equations = "toy_inverter_equations"
template = "gila_inverter.spice.j2"
layout = "toy_inverter_layout"

figures = ["transfer.v_switch_mv"]

# Subcircuit order
[ports]
IN = "input"
OUT = "output"
VDD = "power"
VSS = "ground"

[benches]
transfer = "transfer.sp"
