* Bias generator

.subckt bias en ibias_cp ibias_vco ibias_div ibias_buf ibias_bufq ibias_comp vref09 vdd vss

* Invert enable
Xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, not critical
Xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter, not critical

* Constant-gm core, 10 uA a branch
Xcorepa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two 5 uA units; lvt keeps Vsg near 0.75 V for headroom at 1.71 V
Xcorepb ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xcorepa
Xcoren1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, long L for matching
Xcoren2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 against Xcoren1, so gm = 1/Rs
Xcorers rs vss vss sky130_fd_pr__res_high_po w=0.69 l=18.5 $ about 9 kOhm, sets 10 uA at tt

* Hold the core off with en low
Xoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, only needs to beat leakage
Xoffng ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, only needs to beat leakage

* Start-up
Xstartload kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
Xstartsense kick ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers Xstartload once ng is up
Xstartclear kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
Xstartinj pg kick ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls pg down and feeds ng while the core is off

* Source the core currents
Xoutvco ibias_vco pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 units, 50 uA
Xoutdiv ibias_div pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 units, 50 uA
Xoutbuf ibias_buf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 units, 50 uA
Xoutbufq ibias_bufq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xoutbuf, for the Q buffer
Xoutcomp ibias_comp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 5 uA

* Divide vdd by two for vref09
Xladsw ladtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.34 kOhm, wide so its corner spread moves vref09 little
Xladr1 ladtop ladmid vss sky130_fd_pr__res_high_po w=0.69 l=99.28 $ 47.6 kOhm units, 9.5 uA in the ladder; 0.34 kOhm short to make up for Xladsw
Xladr2 ladmid vref09 vss sky130_fd_pr__res_high_po w=0.69 l=100 $ unit
Xladr3 vref09 ladlow vss sky130_fd_pr__res_high_po w=0.69 l=100 $ unit
Xladr4 ladlow vss vss sky130_fd_pr__res_high_po w=0.69 l=100 $ unit
Xrefcap vref09 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 86 ns with the 47.6 kOhm source

* Pump current, vref09 across a resistor of R1 width
Xotatail otas ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA from the core
Xotana otad cps otas vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low Vgs at 0.855 V common mode
Xotanb cpg vref09 otas vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xotana
Xotapa otad otad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load mirror, long L for gain
Xotapb cpg otad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xotapa
Xcpset cps cpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, same units as the outputs
Xcpres cps vss vss sky130_fd_pr__res_high_po w=1.41 l=155.55 $ 36 kOhm, w = 1.41 like R1 so corner and temperature cancel in Icp*R1
Xcpcomp cpg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole, 1.8 pF to vdd for supply rejection
Xcpoff cpg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xoutcp ibias_cp cpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with Xcpset, 25 uA

* Wire loads
Cwpg pg vss 30f
Cwng ng vss 15f
Cwcpg cpg vss 10f
Cwref vref09 vss 20f
Cwcp ibias_cp vss 20f
Cwvco ibias_vco vss 20f
Cwdiv ibias_div vss 20f
Cwbuf ibias_buf vss 20f
Cwbufq ibias_bufq vss 20f
Cwcomp ibias_comp vss 20f

.ends bias
