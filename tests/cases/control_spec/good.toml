kit = "sky130"
corners = ["tt", "ss", "ff"]
temperatures = [-40, 27, 125]
vdd = 1.8

[control]
holdoff_min_ns = 5.0
rch_margin = 1.5
sense_low_min_ns = 1.0
nmos_length_um = 0.15
pmos_length_um = 0.25
logic_nmos_width_um = 0.42
logic_pmos_width_um = 0.84
stack_nmos_width_um = 0.84
driver_nmos_width_um = 1.0
driver_pmos_width_um = 2.0
pullup_width_um = 1.0
pullup_length_um = 2.0
capacitor_width_um = 2.0

[front_end]
vddh_v = 3.3
rvcr_kohm = [10, 100]
vbd_v = 10
vex_v = 2.0
cj_ff = 100
rs_kohm = 1.0
sense_load_ff = 5
quench_delay_max_ns = 3.0
dead_time_max_ns = 40
recovery_max_ns = 80
iq_max_ua = 1.0
r_min_max_kohm = 10
