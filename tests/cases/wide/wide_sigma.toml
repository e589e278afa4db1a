# A trigger of devices up to 8 um with a tighter threshold sigma than any other own case asks for
kit = "sky130"
corners = ["tt", "ss", "ff"]
temperatures = [-40, 27, 125]
vdd = 1.8

[schmitt]
hysteresis_min_mv = 150   # the specification's row
hysteresis_margin = 1.5   # sized hysteresis over the row, at the worst point
sigma_max_mv = 2.0
length_um = 0.5           # every device is off at rest on one side of the trigger
width_min_um = 1.0
widths_um = [1.0, 2.0, 4.0, 8.0]

[hv]
vcr_length_um = 1.0       # at 0.5 um the 100 kOhm setting sits within 35 mV of VT when cold
r_min_margin = 1.1        # fitted R at VTUNE = VDDH under the row by this factor, at the worst point
vtune_headroom_v = 0.05   # least VTUNE above the fitted VT at the highest setting
quench_rise_ns = 0.3      # ANODE from vex to vex + 0.5 V with QN low, against the VCR at its lowest setting
recharge_ns = 1.5         # ANODE from VDDH to 0.1 vex with RCH at VDD
detect_margin_v = 0.2     # an avalanche lifts ANODE this far above the detection threshold, VTUNE up to VDDH
detect_fall_ns = 0.2      # DET from VDD to the trigger's V_LH with ANODE at vex
shifter_ratio = 3.0       # up shifter's NMOS over its PMOS, QN at VDDH/2; the skewed corners are not fitted
sense_fraction = 0.2      # quench current at the sensed point over the recharge current
length_um = 0.5           # every thick device but the VCR and MSP
sense_length_um = 2.0     # MSP, scaled from the 1 um fit by W/L
junction_ff_per_um = 0.67 # thick drain junction and overlap; ngspice gives 0.57 to 0.63 from 2 to 2.5 V

[control]
holdoff_min_ns = 5.0      # QON high at the fastest point
rch_margin = 2.0          # RCH width over the trigger's return, with room for the timing error and for DET's wiring
sense_low_min_ns = 1.0    # SENSE low before the latch can set again, for the counter's input
nmos_length_um = 0.15
pmos_length_um = 0.25     # every logic PMOS, off at rest on one side of its gate
logic_nmos_width_um = 0.42
logic_pmos_width_um = 0.84
stack_nmos_width_um = 0.84  # the set and quench gates' NMOS stacks, on the quench path
driver_nmos_width_um = 1.0  # SENSE, QON and RCH
driver_pmos_width_um = 2.0
pullup_width_um = 1.0     # the pull-ups and the delay chargers; the fits are at 1 um, and the 0.42 um
pullup_length_um = 2.0    # bin carries 0.95 to 1.33 times their current per um over the corners
capacitor_width_um = 2.0  # the delay capacitors; their lengths are sized

[front_end]
vddh_v = 3.3
rvcr_kohm = [10, 100]     # the VCR settings of the pulse, retrigger and count rows
vbd_v = 10
vex_v = 2.0
cj_ff = 100
rs_kohm = 1.0
sense_load_ff = 5         # the counter's input
quench_delay_max_ns = 3.0
dead_time_max_ns = 40
recovery_max_ns = 80
iq_max_ua = 1.0
r_min_max_kohm = 10
