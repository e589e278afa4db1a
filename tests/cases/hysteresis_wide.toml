# A trigger with more hysteresis than the default asks for
kit = "sky130"
corners = ["tt", "ss", "ff"]
temperatures = [-40, 27, 125]
vdd = 1.8

[schmitt]
hysteresis_min_mv = 420
hysteresis_margin = 1.5
sigma_max_mv = 15
length_um = 0.5
width_min_um = 1.0
widths_um = [1.0, 2.0, 4.0]
