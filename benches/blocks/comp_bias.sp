* comp_bias block testbench
.include header.spice
.include cells.spice

* supply with its wiring resistance
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
vmeter vdd vddblock 0

* bias block as the source of ibias_comp, other outputs into diode loads
xbias vdd ibcp ibvco ibdiv ibbuf ibbufq ibias vref09 vdd 0 bias
xlcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldiv ibdiv ibdiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbufq ibbufq ibbufq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ibias ibiasblock 0

* slope code drivers, 2 kOhm logic output and 200 ps edges
vcode0 c0 0 dc 0 pulse(0 {vdd} 10u 200p 200p 1 2)
vcode1 c1 0 dc 0 pulse(0 {vdd} 10u 200p 200p 1 2)
vcode2 c2 0 dc 0 pulse(0 {vdd} 10u 200p 200p 1 2)
vcode3 c3 0 dc 0 pulse(0 {vdd} 10u 200p 200p 1 2)
rcode0 c0 s0 2k
rcode1 c1 s1 2k
rcode2 c2 s2 2k
rcode3 c3 s3 2k

xdut vcomp s0 s1 s2 s3 ibiasblock vddblock 0 comp_bias

* output resistance probe, zero except in its own step
itest 0 vcomp dc 0

* load, compensation capacitors of both tank sides as in the capbank
vtank tank 0 0.9
xfeedp vcomp gatep 0 sky130_fd_pr__res_high_po w=0.35 l=200
xfeedn vcomp gaten 0 sky130_fd_pr__res_high_po w=0.35 l=200
xcompp 0 gatep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcompn 0 gaten 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcoupp gatep tank sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcoupn gaten tank sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* single device for the C-V
vcv cvgate 0 0.6
xcv 0 cvgate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.options method=trap
.control
set noaskquit
op
let vtmp = v(vsrc)
set vsup = "$&vtmp"
set tcorner = $temp
echo "vdd = $vsup"
echo "temp_corner = $tcorner"

* sweep temperature and slope code
foreach t -40 -10 27 65 105
  set temp = $t
  set tname = $t
  if $t = -40
    set tname = m40
  end
  if $t = -10
    set tname = m10
  end
  echo "running temperature $temp"
  foreach code 0 1 7 8 15
    let bitvec = vector(4)
    let bitvec[0] = ($code - 2*floor($code/2))*$vsup
    let bitvec[1] = (floor($code/2) - 2*floor($code/4))*$vsup
    let bitvec[2] = (floor($code/4) - 2*floor($code/8))*$vsup
    let bitvec[3] = floor($code/8)*$vsup
    alter vcode0 dc = bitvec[0]
    alter vcode1 dc = bitvec[1]
    alter vcode2 dc = bitvec[2]
    alter vcode3 dc = bitvec[3]
    op
    let vc = v(vcomp)
    echo "vcomp_c{$code}_t$tname = $&vc"
    if $code = 0
      let vth = @m.xcompp.msky130_fd_pr__nfet_01v8[vth]
      let ov = v(vcomp) - vth
      let cg = @m.xcompp.msky130_fd_pr__nfet_01v8[cgg]*1e15
      let power = $vsup*(i(vmeter) + i(vibias))*1e6
      let ibias_ua = i(vibias)*1e6
      echo "ibias_comp_uA_t$tname = $&ibias_ua"
      echo "vth_t$tname = $&vth"
      echo "vov_c0_t$tname = $&ov"
      echo "cgg_fF_c0_t$tname = $&cg"
      echo "power_uW_t$tname = $&power"
    end
    if $code = 15
      let cg = @m.xcompp.msky130_fd_pr__nfet_01v8[cgg]*1e15
      echo "cgg_fF_c15_t$tname = $&cg"
    end
  end
end

* output resistance at code 8, corner temperature
set temp = $tcorner
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $vsup
alter itest dc = 1u
op
let vtmp = v(vcomp)
set vplus = "$&vtmp"
alter itest dc = -1u
op
let rout_k = ($vplus - v(vcomp))/2e-6/1000
echo "rout_kohm = $&rout_k"
alter itest dc = 0

* C-V of one compensation device at 27 C, against gate overdrive
set temp = 27
op
let vtmp = @m.xcv.msky130_fd_pr__nfet_01v8[vth]
set vthcv = "$&vtmp"
echo "cv_vth = $vthcv"
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let vov = -0.2 + 0.05*$step
  let vg = $vthcv + vov
  alter vcv dc = vg
  op
  let cg = @m.xcv.msky130_fd_pr__nfet_01v8[cgg]*1e15
  let ovmv = (-0.2 + 0.05*$step)*1000
  echo "cv_vov_mV_$step = $&ovmv"
  echo "cv_cgg_fF_$step = $&cg"
end

* code step 0 to 15 at -40 C, where the step is largest
* The output low-pass settles in tens of microseconds, so the run is 150 us long.
set temp = -40
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
tran 50n 150u
meas tran v_before find v(vcomp) at=9.9u
meas tran v_after find v(vcomp) at=149.9u
meas tran v_peak max v(vcomp) from=10u to=150u
let error = abs(v(vcomp) - v_after)
meas tran t_settle when error=0.002 cross=last
let settle_us = (t_settle - 10u)*1e6
let step_mv = (v_after - v_before)*1000
let overshoot_mv = (v_peak - v_after)*1000
echo "step_mv = $&step_mv"
echo "step_settle_us = $&settle_us"
echo "step_overshoot_mv = $&overshoot_mv"
echo "bench done"
.endc
.end
