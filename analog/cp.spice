* Charge pump with hold buffer

.subckt cp up upb dn dnb hold vctrl vref09 ibias_cp vdd vss

* Mirror ibias_cp into the sink and source biases
Xnbias ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 3 units at 25 uA, long for low DIBL
Xnsink sn ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 m=12 mult=12 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 12 units = 100 uA, W/L 30 keeps it saturated at vctrl 0.35 V
Xnmir gp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=14.85 l=6 m=3 mult=3 ad=4.3065 as=4.3065 pd=30.28 ps=30.28 $ 1 % narrow, centres the mismatch that the match loop trims
Xpdiode gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, 4 units at 25 uA
Xpsource sp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=16 mult=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 16 units = 100 uA, W/L 160 for 0.25 V headroom at vctrl 1.45 V

* Match the source to the sink at vctrl through a quarter-size replica
Xrsource rp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units of psource
Xrswup rp vss vrep vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of swup, same drop
Xrswdn vrep vdd rn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of swdn
Xrsink rn ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 3 units of nsink
Xcrep vrep vbuf sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF dominant pole, on vbuf so that vrep moves with vctrl without a trim
Xmtail mt ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=6 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ tail 4 uA
Xmn1 md vrep mt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn2 gp bin mt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bin, not vbuf, so static up or down states still match
Xmp1 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp2 gp md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trims the diode current, so gp stays low impedance

* Gate the switch drives with hold
Xihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static level
Xihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ static level
Xgup0 gu_s0 upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one gate each way keeps up and upb aligned
Xgup1 ups hold gu_s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgun0 ups upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgun1 ups hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgubn0 gub_s0 up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the nor delay
Xgubn1 upbs holdb gub_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgubp0 upbs up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgubp1 upbs holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgdp0 gd_s0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgdp1 dns hold gd_s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgdn0 dns dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgdn1 dns hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgdbn0 gdb_s0 dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgdbn1 dnbs holdb gdb_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgdbp0 dnbs dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgdbp1 dnbs holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering switches
Xswup vctrl upbs sp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 15 mV drop at 100 uA
Xswupi vbuf ups sp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ idle twin of swup
Xswdn vctrl dns sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 15 mV drop at 100 uA
Xswdni vbuf dnbs sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ idle twin of swdn

* Select the buffer input
Xtinn vctrl holdb bin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows vctrl in normal mode
Xtinp vctrl hold bin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrefn vref09 hold bin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows vref09 in hold
Xtrefp vref09 holdb bin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rail-to-rail replica buffer, two five-transistor stages sharing the output
Xbtn tn ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 m=2 mult=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ tail 17 uA
Xbn1 x1 bin tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt pair reaches down to vctrl 0.7 V
Xbn2 vbuf vbuf tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbp3 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the output up to vdd - 0.2 V
Xbp4 vbuf x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbtp tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail 19 uA
Xbp1 x2 bin tp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt pair reaches up to vctrl 0.9 V
Xbp2 vbuf vbuf tp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbn3 x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load
Xbn4 vbuf x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, dominant pole and reservoir for idle current

* Drive vctrl from the buffer in hold
Xtholdn vbuf hold vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 2 kOhm, enough for 13 pF in a microsecond
Xtholdp vbuf holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire loads
Cwvctrl vctrl vss 5f
Cwvbuf vbuf vss 5f
Cwsp sp vss 3f
Cwsn sn vss 3f
Cwups ups vss 2f
Cwupbs upbs vss 2f
Cwdns dns vss 2f
Cwdnbs dnbs vss 2f
Cwbin bin vss 2f
Cwvrep vrep vss 3f

.ends cp
