* Tuning varactor
.subckt varactor outp outn vctrl vdd vss

* bias ladder, 125 uA
Xladder0 vdd tap5 vss sky130_fd_pr__res_high_po w=0.69 l=4  $ about 2.4 k a segment, a low source for the gate resistors
Xladder1 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=4
Xladder2 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=4
Xladder3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=4
Xladder4 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=4
Xladder5 tap1 vss vss sky130_fd_pr__res_high_po w=0.69 l=4

* section 0, gates at 1.8 V
Xcouple0p outp gate0p sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75  $ about 2.5x the device C
Xvar0p vctrl gate0p vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12  $ outer sections larger to flatten Kvco
Xgatebias0p gate0p vdd vss sky130_fd_pr__res_high_po w=0.35 l=3  $ about 3.7 k, gate settles in about 3 ns at a few % of the tank loss
Xcouple0n outn gate0n sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75
Xvar0n vctrl gate0n vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
Xgatebias0n gate0n vdd vss sky130_fd_pr__res_high_po w=0.35 l=3

* section 1, gates at 1.5 V
Xcouple1p outp gate1p sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5  $ about 2.5x the device C
Xvar1p vctrl gate1p vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5  $ inner section, smaller
Xgatebias1p gate1p tap5 vss sky130_fd_pr__res_high_po w=0.35 l=3
Xcouple1n outn gate1n sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
Xvar1n vctrl gate1n vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
Xgatebias1n gate1n tap5 vss sky130_fd_pr__res_high_po w=0.35 l=3

* section 2, gates at 1.2 V
Xcouple2p outp gate2p sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5  $ about 2.5x the device C
Xvar2p vctrl gate2p vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5  $ inner section, smaller
Xgatebias2p gate2p tap4 vss sky130_fd_pr__res_high_po w=0.35 l=3
Xcouple2n outn gate2n sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
Xvar2n vctrl gate2n vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
Xgatebias2n gate2n tap4 vss sky130_fd_pr__res_high_po w=0.35 l=3

* section 3, gates at 0.9 V
Xcouple3p outp gate3p sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75  $ about 2.5x the device C
Xvar3p vctrl gate3p vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12  $ outer sections larger to flatten Kvco
Xgatebias3p gate3p tap3 vss sky130_fd_pr__res_high_po w=0.35 l=3
Xcouple3n outn gate3n sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75
Xvar3n vctrl gate3n vctrl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
Xgatebias3n gate3n tap3 vss sky130_fd_pr__res_high_po w=0.35 l=3

* wire loads
Cwoutp outp vss 5f
Cwoutn outn vss 5f
Cwvctrl vctrl vss 10f
.ends varactor
