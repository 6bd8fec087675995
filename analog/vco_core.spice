* VCO core
.subckt vco_core outp outn t0 t1 t2 ibias_vco vdd vss

* cross-coupled pairs
Xpairn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40  $ gm with margin at Q = 8.4 hot
Xpairn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40  $ same as pairn1
Xpairp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18 mult=18  $ sets the tank common mode near 0.9 V
Xpairp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18 mult=18  $ same as pairp1

* bias diode, one tail finger
Xdiode ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ low overdrive, tail keeps headroom

* tail gate bus, driven from a heavier diode
* The tail drains couple their start-up step into the 6 pF gate bus. A 50 uA diode takes about 12 ns to pull it back, long enough to move the amplitude and the frequency, so the bus gets its own 800 uA diode.
* Each unit's gate joins the bus through a wide pass switch. At 300 ohm the 2 mA unit's gate sat 16 mV above the bus
* for about 5 ns after start-up, and the tail current and amplitude followed it.
Xcopy pmirror ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ 50 uA into the PMOS diode
Xpdiode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4  $ wide for a low VSG
Xpboost bus pfilter vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=64 mult=64  $ 16x, 800 uA
Xbusdiode bus bus vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32 mult=32  $ same 25 uA a finger as the tail; twice the area of a 400 uA diode halves its flicker on the bus

* bias low-pass
* The bias core and the 50 uA mirror reach the tail 80x, so the boost gate is fed through a 1.5 kHz low-pass. The bus keeps its own strong diode.
Xfilterres pmirror pfilter vss sky130_fd_pr__res_high_po w=0.35 l=3000  $ about 2.8 MOhm; a large R keeps its own noise low above the pole
Xfiltercap vdd pfilter vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60 mult=60  $ about 37 pF to vdd, inverted at the boost gate's VSG

* start-up bypass of the low-pass
* From power-up the low-pass would take about 0.5 ms to charge. A timer, started when the bias current appears and cleared when it goes, shorts the resistor for a few us.
Xdetp biasoff ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, under 0.5 uA
Xdetn biasoff ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins once ibias_vco reaches its diode voltage
Xtimp timer pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a fraction of a uA from the PMOS mirror
Xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF
Xtimrst timer biasoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the timer while the bias is off
Xfastp fast timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast is high until the timer runs out
Xfastn fast timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xfastbp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ complement for the PMOS switch
Xfastbn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
Xbypn pmirror fast pfilter vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kOhm, well under a us on the filter
Xbypp pmirror fastb pfilter vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the upper end

* always-on tail, 2 mA
Xtailon tail bus vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=80 mult=80  $ 40x the diode

* tail unit t0, 0.5 mA
Xtail0 tail gate0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20  $ 10x the diode
Xpass0 gate0 t0 bus vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 30 ohm, so the unit's gate follows the bus through the start-up step
Xclamp0 gate0 t0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the unit off
Xinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size

* tail unit t1, 1 mA
Xtail1 tail gate1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=40 mult=40  $ 20x the diode
Xpass1 gate1 t1 bus vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 30 ohm, so the unit's gate follows the bus through the start-up step
Xclamp1 gate1 t1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the unit off
Xinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size

* tail unit t2, 2 mA
Xtail2 tail gate2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=80 mult=80  $ 40x the diode
Xpass2 gate2 t2 bus vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 30 ohm, so the unit's gate follows the bus through the start-up step
Xclamp2 gate2 t2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the unit off
Xinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size

* fixed tank capacitance
* Puts back the capacitance of the PMOS fingers that were removed to bring the tank common mode down to 0.9 V.
Xtrimp outp vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9  $ about 0.2 pF, recentres band 19 near 4.0 GHz
Xtrimn outn vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* wire loads
Cwoutp outp vss 8f
Cwoutn outn vss 8f
Cwtail tail vss 10f
Cwpfilter pfilter vss 10f
Cwbiasoff biasoff vss 2f
Cwtimer timer vss 2f
Cwfast fast vss 2f
Cwfastb fastb vss 2f
.ends vco_core
