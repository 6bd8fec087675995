* CML to CMOS clock buffer
.subckt cml2cmos inp inn clk2g clkdiv ibias_buf vdd vss

* Mirror ibias_buf into the amplifier tail
xmd ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA a finger; L of 1 um so that the I and Q tails match
xmt tail ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x20 for 1.0 mA

* Amplify the CML level
xm1 an inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ full switching at 0.25 V input amplitude, 1 mA; wide for a low offset, which shifts the rising edge
xm2 ap inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched pair
xrp vdd ap vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ about 1.0 kohm, 1.0 V swing
xrn vdd an vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ about 1.0 kohm

* Couple into self-biased inverters
* Each first inverter is held at its own trip point by a feedback resistor, so the duty cycle does not
* depend on the amplifier common mode.
xccp ap gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 6x the inverter gate
xccn an gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xrfp gp bp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 47 kohm feedback, high-pass near 15 MHz
xrfn gn bn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 47 kohm feedback
xmp1p bp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ first inverter; its gate swings only 0.9 V, so a weak one sets the I/Q skew
xmn1p bp gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first inverter
xmp1n bn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ first inverter
xmn1n bn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first inverter

* Keep the two phases complementary
xmpkp bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ weak keeper, a twelfth of the first inverter, so it slows the edge little
xmnkp bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, least width
xmpkn bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ weak keeper
xmnkn bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* Buffer both phases
xmp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fanout 2.5 toward the driver
xmn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a third of the PMOS width
xmp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as the other phase
xmn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the other phase

* Drive the PHY clock and the divider clock
xmp3p clk2g cp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 100 fF load, edges near 55 ps
xmn3p clk2g cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 100 fF load
xmp3n clkdiv cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ first TSPC stage, about 10 fF
xmn3n clkdiv cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first TSPC stage

* Wire loads
Cwinp inp vss 3f
Cwinn inn vss 3f
Cwap ap vss 2f
Cwan an vss 2f
Cwbp bp vss 1f
Cwbn bn vss 1f
Cwcp cp vss 2f
Cwcn cn vss 2f
Cwclk2g clk2g vss 10f
Cwclkdiv clkdiv vss 4f
.ends cml2cmos
