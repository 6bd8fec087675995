* Compensation bias
.subckt comp_bias vcomp s0 s1 s2 s3 ibias_comp vdd vss

* bias input and PMOS mirror
xnin ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA diode, pin near 0.7 V; L=2 for matching
xnmir pbias ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy into the PMOS diode
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA per unit, wide for a low VSG
xptref tailref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail, reference buffer
xprep thr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA into the threshold replica
xpsen wi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA into the sensor

* threshold replica and weak-inversion sensor
xrep thr thr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same L as the capbank device, sits about 45 mV above its Vth at 1.25 uA
xsen wi wi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L 160 at 1.25 uA, deep weak inversion, about -1 mV/K

* flat reference from vdd
xrtop vdd flat vss sky130_fd_pr__res_high_po w=0.35 l=577 $ sets flat equal to the sensor at 30 C
xrbot flat vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 1.8 uA divider

* reference buffer
xref1 xref thr tailref vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ LVT pair, L=2 for gain, leaves the tail 0.4 V of headroom
xref2 ref ref tailref vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xref1
xref3 xref xref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for gain, wide so the diode sits near 0.6 V
xref4 ref xref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xref3
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, dominant pole of the buffer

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

* slope code inverters
xi0n s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xi0p s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xi1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xi1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xi2n s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xi2p s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xi3n s3b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xi3p s3b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS

* bypass switches, closed when the bit is low
xsp0n lp0 s0b lp1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT keeps a few kOhm at 1 V and 1.71 V supply, against 105 kOhm
xsp0p lp0 s0 lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT minimum L, conducts near 1 V
xsp1n lp1 s1b lp2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xsp1p lp1 s1 lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xsp2n lp2 s2b lp3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xsp2p lp2 s2 lp3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xsp3n lp3 s3b ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xsp3p lp3 s3 ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xsn0n ln0 s0b ln1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn0p ln0 s0 ln1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn1n ln1 s1b ln2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn1p ln1 s1 ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn2n ln2 s2b ln3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn2p ln2 s2 ln3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn3n ln3 s3b replica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side
xsn3p ln3 s3 replica vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the positive side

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
xrepsink replica ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 uA, same current density as the output follower
cwrep replica vss 5f

* low-pass into the output follower gate, two RC sections
xfilt1 drive filter1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, no DC current
xcfilt1 vss filter1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.6 pF inversion capacitor, 100 kHz
xfilt2 filter1 gate vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm
xcfilt2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 pF, 16 kHz, and holds the gate against the follower's Cgs when vcomp is kicked

* output follower and sink
* At start-up the tank common mode rises about 40 mV and the compensation MIMs push its charge into vcomp.
* The follower stays on through that step only with a large standing current, so the sink carries 360 uA.
xfollow vdd gate vcomp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 360 uA near weak inversion, about 10 mS
xsinkfilt ibias_comp sinkgate vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, keeps the bias block's noise off the sink
xcsink vss sinkgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.6 pF, 100 kHz
xsink vcomp sinkgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=72 mult=72 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 360 uA, 72x the input diode
xcout vcomp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vcomp against the tank ripple

* start-up bypass of the low-pass
* From power-up the low-pass would take over 100 us to charge. A timer, started when the bias current appears and
* cleared when it goes, shorts the filter resistors for about 4 us and adds amplifier current for the first half.
xdetp biasoff ibias_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 0.5 uA
xdetn biasoff ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins once ibias_comp reaches its diode voltage
xtimp timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 nA from the PMOS mirror
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, crosses the inverter threshold about 4 us after the bias starts
xtimrst timer biasoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the timer while the bias is off

* timer inverters
xfastp fast timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast is high until the timer runs out
xfastn fast timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xfastbp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ complement for the PMOS switches
xfastbn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xboostp boost timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so boost falls at about half the threshold of fast
xboostn boost timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong

* filter bypass switches
xbyp1n drive fast filter1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, 30 ns on 10 pF
xbyp1p drive fastb filter1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the upper end of drive
xbyp2n filter1 fast gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbyp1n
xbyp2p filter1 fastb gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbyp1p
xbyp3n ibias_comp fast sinkgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink gate too, so the sink never runs ahead of the follower
xbyp3p ibias_comp fastb sinkgate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbyp1p

* amplifier boost
xtampfast tailfast ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA more amplifier tail, so drive slews onto the filter capacitors
xtampsw tailamp boost tailfast vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the extra tail shifts the loop's offset, so it ends well before the bypass

* wire loads
cwvcomp vcomp vss 20f
cwref ref vss 5f
cwinp inp vss 5f
cwinn inn vss 5f
cwdrive drive vss 5f
cwfilter1 filter1 vss 2f
cwgate gate vss 5f
cwtimer timer vss 2f
cwfast fast vss 2f
cwboost boost vss 2f
cwthr thr vss 2f
cwwi wi vss 2f
cwflat flat vss 2f

.ends comp_bias
