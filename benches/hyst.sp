GILA hysteresis bench: gila_schmitt with its input swept up and then down
.param vdd=1.8
.param ramp=20u
.param step=5n
.param load=5f

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 0 {ramp} {vdd} {1.1*ramp} {vdd} {2.1*ramp} 0)
Xdut in out vdd vss gila_schmitt
Cload out vss {load}

.tran {step} {2.1*ramp}

* THRESHOLDS
* A sweep that never switches leaves its measure failed, and the figures built on it with it.
.meas tran v_hl find v(in) when v(out)='vdd/2' fall=1
.meas tran v_lh find v(in) when v(out)='vdd/2' rise=1
.meas tran v_hl_mv param='1000*v_hl'
.meas tran v_lh_mv param='1000*v_lh'
.meas tran hysteresis_mv param='v_hl_mv-v_lh_mv'
.end
