* Rendered by make render from signoff/gila.limits.toml and gila/templates/spad.spice.j2; do not edit
.subckt spad K A EV vbd=10 cj=1e-13 rs=1000
Cj K A {cj}

* LATCH
* Start the operating point from reset, because the latch also has a metastable solution at half set
.nodeset v(x)=0
Babove above 0 V = 0.5*(1+tanh((V(K,A)-vbd)/0.01))
Bevent event 0 V = 0.5*(1+tanh((V(EV)-0.5)/0.05))
Bhold hold 0 V = 0.5*(1+tanh((V(x)-0.5)/0.05))
* Step the gated OR once more so that the state sits at 0 or 1 except within about 1 mV of vbd
Bt t 0 V = 0.5*(1+tanh((V(above)*(1-(1-V(event))*(1-V(hold)))-0.5)/0.05))
Rx t x 1000
Cx x 0 1e-14

* AVALANCHE
Bav K A I = V(x)*max(V(K,A)-vbd,0)/rs
.ends
