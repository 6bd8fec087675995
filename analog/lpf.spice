* Loop filter

.subckt lpf vctrl vss

* Zero resistor and integrating capacitor
Xr1 vctrl z vss sky130_fd_pr__res_high_po w=1.41 l=124.7 m=2 mult=2 $ 14.5 kOhm, two 29 kOhm units of the bias V-to-I resistor's width so the corners cancel
Xc1 z vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2 mult=2 $ 40 pF, with R1 halved and the pump doubled for 60 degrees of margin against the vctrl node's own 1.2 pF

* Ripple capacitor
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, the rest of C2 is the varactor channel and pump output on vctrl

* Wire loads
Cwvctrl vctrl vss 5f
Cwz z vss 5f

.ends lpf
