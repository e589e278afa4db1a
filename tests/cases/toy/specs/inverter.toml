# A toy inverter for the tests of the cell table, sized by its own equations
kit = "sky130"
corners = ["tt", "ss", "ff"]
temperatures = [-40, 27]
vdd = 1.8

[inverter]
width_n_um = 1.0
width_p_um = 2.0
