* Loop filter

.subckt lpf vctrl vss

* Zero resistor and integrating capacitor
Xr1 vctrl z vss sky130_fd_pr__res_high_po w=1.41 l=124.7 $ 29 kOhm, same width as the bias V-to-I resistor so the corners cancel
Xc1 z vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, raised from 12 pF because the vctrl node carries about 1.15 pF of its own

* Ripple capacitor
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, the rest of C2 is the varactor channel and pump output on vctrl

* Wire loads
Cwvctrl vctrl vss 5f
Cwz z vss 5f

.ends lpf
