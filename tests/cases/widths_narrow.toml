# Another width set, down to 0.5 um, where the fits at W = 1 um are used for narrower devices
kit = "sky130"
corners = ["tt", "ss", "ff"]
temperatures = [-40, 27, 125]
vdd = 1.8

[schmitt]
hysteresis_min_mv = 150
hysteresis_margin = 1.5
sigma_max_mv = 15
length_um = 0.5
width_min_um = 0.5
widths_um = [0.5, 2.0]
