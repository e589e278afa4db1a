GILA toy inverter bench: gila_inverter with its input swept from ground to VDD
.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 0
Xdut in out vdd vss gila_inverter

.dc Vin 0 {vdd} 1m

* SWITCHING THRESHOLD
.meas dc v_switch find v(in) when v(out)='vdd/2'
.meas dc v_switch_mv param='1000*v_switch'
.end
