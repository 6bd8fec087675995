* CML divide-by-2
.subckt cml_div2 inp inn ip in qp qn ibias_div vdd vss

* Mirror ibias_div into the two latch tails
xmd ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA a finger, low vdsat for the tails
xmtm tm ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x12 for 0.6 mA a latch
xmts ts ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x12 for 0.6 mA a latch

* Bias the clock gates above the tank common mode
* The clock pairs sit on a raised 1.1 V so that the tails keep their headroom whatever common mode the tank has.
xrbt vdd cbias vss sky130_fd_pr__res_high_po w=0.35 l=36 $ top of 0.61 vdd divider, about 20 uA
xrbb cbias vss vss sky130_fd_pr__res_high_po w=0.35 l=57 $ bottom of divider
xcb cbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF keeps the bias node quiet
xrcp cbias ckp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, high-pass near 50 MHz
xrcn cbias ckn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm
xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, about 5x the two clock gates
xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF

* Master latch, tracks while inp is high, outputs I
xmcm1 am ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clock pair, full switching at 0.4 V amplitude
xmcm2 bm ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clock pair
xmdm1 in qn am vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair, inverted feedback from Q
xmdm2 ip qp am vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair
xmlm1 in ip bm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hold pair, loop gain above 1
xmlm2 ip in bm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hold pair
xrmp vdd ip vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ about 800 ohm, 0.48 V swing
xrmn vdd in vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ about 800 ohm

* Slave latch, tracks while inn is high, outputs Q
xmcs1 as ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clock pair
xmcs2 bs ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clock pair
xmds1 qn ip as vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair
xmds2 qp in as vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair
xmls1 qn qp bs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hold pair
xmls2 qp qn bs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hold pair
xrsp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ about 800 ohm
xrsn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=2.3 $ about 800 ohm

* Wire loads
Cwinp inp vss 3f
Cwinn inn vss 3f
Cwckp ckp vss 2f
Cwckn ckn vss 2f
Cwip ip vss 4f
Cwin in vss 4f
Cwqp qp vss 4f
Cwqn qn vss 4f
Cwtm tm vss 2f
Cwts ts vss 2f
.ends cml_div2
