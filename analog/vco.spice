* VCO with tank and compensation bias
.subckt vco outp outn vctrl b0 b1 b2 b3 b4 t0 t1 t2 s0 s1 s2 s3 cc0 cc1 ibias_vco ibias_comp vdd vss
Xcoil outp outn vss coil
Xcore outp outn t0 t1 t2 ibias_vco vdd vss vco_core
Xbank outp outn b0 b1 b2 b3 b4 vcomp cc0 cc1 vdd vss capbank
Xvaractor outp outn vctrl vdd vss varactor
Xcompbias vcomp s0 s1 s2 s3 ibias_comp vdd vss comp_bias
.ends vco
