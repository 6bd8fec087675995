* Lock-sample buffer of up and dn

.subckt lockbuf up upb dn dnb lock_up lock_dn vdd vss

* up to lock_up
Xu1n u1 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input, about 3 fF on the pump's drive
Xu1p u1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up speeds the falling edge that the logic samples after
Xu2n lock_up u1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the route and the logic's input down, about 60 fF
Xu2p lock_up u1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rising edge is not timed

* dn to lock_dn
Xd1n d1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input, about 3 fF on the pump's drive
Xd1p d1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up speeds the falling edge that the logic samples after
Xd2n lock_dn d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the route and the logic's input down, about 60 fF
Xd2p lock_dn d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rising edge is not timed

* Dummy inputs on upb and dnb
* The pump switches on the crossing of up with upb and of dn with dnb, so each complement carries the same
* input stage and the crossings stay aligned.
Xub1n ub1 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xub1p ub1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xub2n ub2 ub1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on the dummy's output as on u1
Xub2p ub2 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on the dummy's output as on u1
Xdb1n db1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdb1p db1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdb2n db2 db1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on the dummy's output as on d1
Xdb2p db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load on the dummy's output as on d1

* Wire loads
Cwu1 u1 vss 1f
Cwd1 d1 vss 1f
Cwub1 ub1 vss 1f
Cwdb1 db1 vss 1f
Cwlockup lock_up vss 2f
Cwlockdn lock_dn vss 2f
.ends lockbuf
