* Rendered by make render from signoff/gila.limits.toml and gila/templates/spad.spice.j2; do not edit
.subckt spad K A EV vbd={{ vbd }} cj={{ cj }} rs={{ rs }}
Cj K A {cj}

* LATCH
* Start the operating point from reset, because the latch also has a metastable solution at half set
.nodeset v(x)=0
Babove above 0 V = 0.5*(1+tanh((V(K,A)-vbd)/{{ breakdown_width }}))
Bevent event 0 V = 0.5*(1+tanh((V(EV)-{{ threshold }})/{{ logic_width }}))
Bhold hold 0 V = 0.5*(1+tanh((V(x)-{{ threshold }})/{{ logic_width }}))
* Step the gated OR once more so that the state sits at 0 or 1 except within about 1 mV of vbd
Bt t 0 V = 0.5*(1+tanh((V(above)*(1-(1-V(event))*(1-V(hold)))-{{ threshold }})/{{ logic_width }}))
Rx t x {{ state_resistance }}
Cx x 0 {{ state_capacitance }}

* AVALANCHE
Bav K A I = V(x)*max(V(K,A)-vbd,0)/rs
.ends
