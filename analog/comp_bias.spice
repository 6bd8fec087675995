* Compensation bias
.subckt comp_bias vcomp s0 s1 s2 s3 ibias_comp vdd vss

* bias input and PMOS mirror
xnin ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA diode, pin near 0.7 V; L=2 for matching
xnmir pbias ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy into the PMOS diode
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA per unit, wide for a low VSG
xprep ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the threshold replica
xpsen wi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA into the sensor

* threshold replica and weak-inversion sensor
* The replica drives the ladder directly. At 10 uA it sits at about 4 kOhm, so the ladder's 0.1 to 0.3 uA moves
* ref by about 1 mV over the codes and no buffer is needed.
xrep ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same L as the capbank device and 1.25 uA a unit, about 45 mV above its Vth
xsen wi wi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L 160 at 1.25 uA, deep weak inversion, about -1 mV/K

* flat reference from vdd
xrtop vdd flat vss sky130_fd_pr__res_high_po w=0.35 l=577 $ sets flat equal to the sensor at 30 C
xrbot flat vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 1.8 uA divider

* difference network, positive side
xr1p wi inp vss sky130_fd_pr__res_high_po w=0.35 l=750 $ R1, 750 kOhm
xr0p inp lp0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ fixed part, 20 kOhm; code 0 keeps almost none of the sensor slope, so the trim lands mid-range
xrbp0 lp0 lp1 vss sky130_fd_pr__res_high_po w=0.35 l=93 $ bit 0, 93 kOhm, sets about 7 MHz a code with the faster compensation gates
xrbp1 lp1 lp2 vss sky130_fd_pr__res_high_po w=0.35 l=186 $ bit 1
xrbp2 lp2 lp3 vss sky130_fd_pr__res_high_po w=0.35 l=371 $ bit 2
xrbp3 lp3 ref vss sky130_fd_pr__res_high_po w=0.35 l=742 $ bit 3

* difference network, negative side
xr1n flat inn vss sky130_fd_pr__res_high_po w=0.35 l=603 $ R1 less the divider source resistance
xr0n inn ln0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matched to xr0p
xrbn0 ln0 ln1 vss sky130_fd_pr__res_high_po w=0.35 l=93 $ bit 0
xrbn1 ln1 ln2 vss sky130_fd_pr__res_high_po w=0.35 l=186 $ bit 1
xrbn2 ln2 ln3 vss sky130_fd_pr__res_high_po w=0.35 l=371 $ bit 2
xrbn3 ln3 replica vss sky130_fd_pr__res_high_po w=0.35 l=742 $ bit 3, closed on the replica follower

* bypass switches, closed when the bit is low
* One LVT PMOS a bit, each in its own well tied to its upper node. The ladder sits at 0.5 to 1.0 V over the corners,
* and with the well on vdd the body effect left about 40 kOhm at 0.7 V at ss and -40 C.
xsp0 lp0 s0 lp1 lp1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ LVT minimum L, 2 to 3.5 kOhm against 93 kOhm over the corners
xsp1 lp1 s1 lp2 lp2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as bit 0
xsp2 lp2 s2 lp3 lp3 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as bit 0
xsp3 lp3 s3 ref ref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as bit 0
xsn0 ln0 s0 ln1 ln1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the positive side
xsn1 ln1 s1 ln2 ln2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the positive side
xsn2 ln2 s2 ln3 ln3 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the positive side
xsn3 ln3 s3 replica replica sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the positive side

* switch wells to the substrate
* The kit's MOSFET model has no well diode, and the header does not load the kit's ps2nw model, so each well's
* junction is a capacitor and its leakage a current source. A 16.36 x 1.85 um well (switch, tap, 0.18 um enclosure)
* has 30.3 um2 and 36.4 um. At 0 V and tt, 30.3 x 0.090 fF/um2 + 36.4 x 0.576 fF/um = 24 fF, above every corner at
* the ladder's 0.5 V or more. At 105 C, 30.3 x 0.046 pA/um2 + 36.4 x 0.112 pA/um = 5.5 pA, held at every temperature.
cwellsp0 lp1 vss 24f
cwellsp1 lp2 vss 24f
cwellsp2 lp3 vss 24f
cwellsp3 ref vss 24f
cwellsn0 ln1 vss 24f
cwellsn1 ln2 vss 24f
cwellsn2 ln3 vss 24f
cwellsn3 replica vss 24f
iwellsp0 lp1 vss 5.5p
iwellsp1 lp2 vss 5.5p
iwellsp2 lp3 vss 5.5p
iwellsp3 ref vss 5.5p
iwellsn0 ln1 vss 5.5p
iwellsn1 ln2 vss 5.5p
iwellsn2 ln3 vss 5.5p
iwellsn3 replica vss 5.5p

* loop amplifier, NMOS pair so that its output can sit a follower VGS above vcomp
xtamp tailamp ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA tail, low gm keeps the loop slower than the pole at inn
xamp1 xamp inp tailamp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ LVT and wide for a low VGS, leaves the tail its headroom
xamp2 drive inn tailamp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xamp1
xamp3 xamp xamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT load, so the diode sits near the output level
xamp4 drive xamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xamp3
xcdrive drive vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, dominant pole of the loop

* replica follower
* The loop closes on this copy of the output follower, so the low-pass below sits outside the loop and
* the loop's own noise (MOhm network, 5 uA amplifier, bias block) reaches vcomp only below about 15 kHz.
xrepf vdd drive replica vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the output follower at 1/24 of its current
xrrep replica vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5 $ 38 kOhm, 18 uA at 27 C, one unit of the output follower's sink
cwrep replica vss 5f

* low-pass into the output follower gate, two RC sections
xfilt1 drive filter1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, no DC current
xcfilt1 filter1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, 100 kHz
xfilt2 filter1 gate vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm
xcfilt2 gate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, 16 kHz, and holds the gate against the follower's Cgs when vcomp is kicked

* output follower and sink
* At start-up the tank common mode rises about 40 mV and the compensation MIMs push its charge into vcomp.
* The follower stays on through that step only with a large standing current, so the sink carries 425 uA.
* Both sinks are resistors of the same unit, so the two followers keep one current density at every vcomp and
* the sinks add no bias-block noise.
xfollow vdd gate vcomp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion, about 10 mS
xrsink vcomp vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5 m=24 mult=24 $ 425 uA at 27 C, 24 units of xrrep
xcout vcomp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vcomp against the tank ripple

* start-up bypass of the low-pass
* From power-up the low-pass would take over 100 us to charge. The timer node fast is held at vdd while the bias
* is off and falls once the bias current appears. Above about 0.65 V it adds amplifier current, and until it falls
* to about 0.5 V fastb is low and the filter resistors are shorted. The extra tail shifts the loop's offset, so it
* ends first.
xpon biason pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA against 0.45 uA, so biason is low only while the bias is off
xroff biason vss vss sky130_fd_pr__res_high_po w=0.35 l=4000 $ 4 MOhm
xreset fast biason vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the timer while the bias is off
xcfast fast vdd sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ 3.7 pF to vdd, so fast rises with the supply
xtimn fast ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA, fastb rises about 4 us after the bias starts
xrfastb vdd fastb vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm, draws current only while fast is high
xfastb fastb fast vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, so fastb rises well after the extra tail has gone
xtampfast tailamp fast vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong enough that the pair sets the tail current, so drive slews onto the filter capacitors
xbyp1 drive fastb filter1 drive sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT in its own well, so it passes drive from about 0.4 V
xbyp2 filter1 fastb gate filter1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbyp1

* bypass switch wells to the substrate
* A 2.36 x 1.85 um well has 4.37 um2 and 8.42 um: 4.37 x 0.090 + 8.42 x 0.576 = 5.2 fF, and 4.37 x 0.046 + 8.42 x 0.112
* = 1.1 pA at 105 C, as for the slope switches.
cwellbyp1 drive vss 5.2f
cwellbyp2 filter1 vss 5.2f
iwellbyp1 drive vss 1.1p
iwellbyp2 filter1 vss 1.1p

* wire loads
cwvcomp vcomp vss 20f
cwref ref vss 5f
cwinp inp vss 5f
cwinn inn vss 5f
cwdrive drive vss 5f
cwfilter1 filter1 vss 2f
cwgate gate vss 5f
cwfast fast vss 2f
cwfastb fastb vss 2f
cwbiason biason vss 2f
cwwi wi vss 2f
cwflat flat vss 2f

.ends comp_bias
