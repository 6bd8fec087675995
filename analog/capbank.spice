* Switched capacitor bank
.subckt capbank outp outn b0 b1 b2 b3 b4 vcomp cc0 cc1 vdd vss

* bit 0, 1 unit
Xinvb0p b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvb0n b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xmimp0 outp bank0p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25  $ LSB of about 19 MHz
Xswitch0 bank0p b0 bank0n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ Q of the on unit near 40
Xmimn0 outn bank0n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25  $ top plates on the tank nets, so both sides draw alike
Xbiasp0 bank0p b0b vss sky130_fd_pr__res_high_po w=0.35 l=80  $ about 75 k, light load on the tank
Xbiasn0 bank0n b0b vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 1, 2 units
Xinvb1p b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvb1n b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xmimp1 outp bank1p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch1 bank1p b1 bank1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn1 outn bank1n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp1 bank1p b1b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn1 bank1n b1b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp2 outp bank2p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch2 bank2p b1 bank2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn2 outn bank2n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp2 bank2p b1b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn2 bank2n b1b vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 2, 4 units
Xinvb2p b2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvb2n b2b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xmimp3 outp bank3p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch3 bank3p b2 bank3n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn3 outn bank3n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp3 bank3p b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn3 bank3n b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp4 outp bank4p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch4 bank4p b2 bank4n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn4 outn bank4n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp4 bank4p b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn4 bank4n b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp5 outp bank5p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch5 bank5p b2 bank5n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn5 outn bank5n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp5 bank5p b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn5 bank5n b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp6 outp bank6p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch6 bank6p b2 bank6n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn6 outn bank6n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp6 bank6p b2b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn6 bank6n b2b vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 3, 8 units
Xinvb3p b3b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvb3n b3b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xmimp7 outp bank7p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch7 bank7p b3 bank7n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn7 outn bank7n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp7 bank7p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn7 bank7n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp8 outp bank8p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch8 bank8p b3 bank8n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn8 outn bank8n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp8 bank8p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn8 bank8n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp9 outp bank9p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch9 bank9p b3 bank9n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn9 outn bank9n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp9 bank9p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn9 bank9n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp10 outp bank10p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch10 bank10p b3 bank10n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn10 outn bank10n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp10 bank10p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn10 bank10n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp11 outp bank11p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch11 bank11p b3 bank11n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn11 outn bank11n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp11 bank11p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn11 bank11n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp12 outp bank12p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch12 bank12p b3 bank12n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn12 outn bank12n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp12 bank12p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn12 bank12n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp13 outp bank13p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch13 bank13p b3 bank13n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn13 outn bank13n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp13 bank13p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn13 bank13n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp14 outp bank14p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch14 bank14p b3 bank14n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn14 outn bank14n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp14 bank14p b3b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn14 bank14n b3b vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 4, 16 units
Xinvb4p b4b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvb4n b4b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xmimp15 outp bank15p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch15 bank15p b4 bank15n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn15 outn bank15n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp15 bank15p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn15 bank15n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp16 outp bank16p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch16 bank16p b4 bank16n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn16 outn bank16n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp16 bank16p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn16 bank16n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp17 outp bank17p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch17 bank17p b4 bank17n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn17 outn bank17n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp17 bank17p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn17 bank17n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp18 outp bank18p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch18 bank18p b4 bank18n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn18 outn bank18n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp18 bank18p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn18 bank18n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp19 outp bank19p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch19 bank19p b4 bank19n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn19 outn bank19n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp19 bank19p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn19 bank19n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp20 outp bank20p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch20 bank20p b4 bank20n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn20 outn bank20n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp20 bank20p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn20 bank20n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp21 outp bank21p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch21 bank21p b4 bank21n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn21 outn bank21n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp21 bank21p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn21 bank21n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp22 outp bank22p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch22 bank22p b4 bank22n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn22 outn bank22n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp22 bank22p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn22 bank22n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp23 outp bank23p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch23 bank23p b4 bank23n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn23 outn bank23n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp23 bank23p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn23 bank23n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp24 outp bank24p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch24 bank24p b4 bank24n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn24 outn bank24n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp24 bank24p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn24 bank24n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp25 outp bank25p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch25 bank25p b4 bank25n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn25 outn bank25n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp25 bank25p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn25 bank25n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp26 outp bank26p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch26 bank26p b4 bank26n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn26 outn bank26n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp26 bank26p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn26 bank26n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp27 outp bank27p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch27 bank27p b4 bank27n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn27 outn bank27n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp27 bank27p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn27 bank27n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp28 outp bank28p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch28 bank28p b4 bank28n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn28 outn bank28n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp28 bank28p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn28 bank28n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp29 outp bank29p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch29 bank29p b4 bank29n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn29 outn bank29n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp29 bank29p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn29 bank29n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xmimp30 outp bank30p sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xswitch30 bank30p b4 bank30n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmimn30 outn bank30n sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
Xbiasp30 bank30p b4b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xbiasn30 bank30n b4b vss sky130_fd_pr__res_high_po w=0.35 l=80

* compensation segment cc0, 1 unit
Xinvc0p cc0b cc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvc0n cc0b cc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xselectn0 comp0 cc0 vcomp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ under 100 ohm, small beside the gate resistors
Xselectp0 comp0 cc0b vcomp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ passes vcomp near vdd too
Xpark0 comp0 cc0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls an off segment to vss
Xcompmim00p outp compgate00p sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 2.3x the device C
Xcompcap00p vss compgate00p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28  $ sets MHz per volt of vcomp
Xcompbias00p compgate00p comp0 vss sky130_fd_pr__res_high_po w=0.69 l=2.8  $ about 1.7 k, settles the gate in a few ns at about 10 % of the tank loss
Xcompmim00n outn compgate00n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcompcap00n vss compgate00n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28
Xcompbias00n compgate00n comp0 vss sky130_fd_pr__res_high_po w=0.69 l=2.8

* compensation segment cc1, 2 units
Xinvc1p cc1b cc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static code inverter
Xinvc1n cc1b cc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
Xselectn1 comp1 cc1 vcomp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ under 100 ohm, small beside the gate resistors
Xselectp1 comp1 cc1b vcomp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ passes vcomp near vdd too
Xpark1 comp1 cc1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls an off segment to vss
Xcompmim10p outp compgate10p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcompcap10p vss compgate10p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28
Xcompbias10p compgate10p comp1 vss sky130_fd_pr__res_high_po w=0.69 l=2.8
Xcompmim10n outn compgate10n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcompcap10n vss compgate10n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28
Xcompbias10n compgate10n comp1 vss sky130_fd_pr__res_high_po w=0.69 l=2.8
Xcompmim11p outp compgate11p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcompcap11p vss compgate11p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28
Xcompbias11p compgate11p comp1 vss sky130_fd_pr__res_high_po w=0.69 l=2.8
Xcompmim11n outn compgate11n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcompcap11n vss compgate11n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28
Xcompbias11n compgate11n comp1 vss sky130_fd_pr__res_high_po w=0.69 l=2.8
.ends capbank
