* comp_bias block testbench
.include header.spice
.include cells.spice

* supply with its wiring resistance, and enable; both ramp or drop in the start-up runs
vsupply vsrc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply vsrc vdd 1
vmeter vdd vddblock 0
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* bias block as the source of ibias_comp, other outputs into diode loads
xbias en ibcp ibvco ibdiv ibbuf ibbufq ibias vref09 vdd 0 bias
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

* start-up at slope code 8 against the operating point, at the corner temperature
* The bias block's en follows the supply, and s3 rises with it as a logic output would. A settling time of -1
* means that vcomp is not within that error by the end of the run.
set temp = $tcorner
alter vcode3 dc = $vsup
op
let vtmp = v(vcomp)
set vcompop = "$&vtmp"
echo "startup_vcomp_op = $vcompop"
let off = vector(7)*0
let rising = vector(7)*0
let rising[1] = $vsup
let rising[3] = 1u
let rising[4] = 1u
let rising[5] = 1
let rising[6] = 2
let ramp = vector(4)*0
let ramp[2] = 1u
let ramp[3] = $vsup
alter @vcode0[pulse] = off
alter @vcode1[pulse] = off
alter @vcode2[pulse] = off
alter @vcode3[pulse] = rising
alter @vsupply[pwl] = ramp
alter @ven[pwl] = ramp
tran 10n 20u
let error = v(vcomp) - $vcompop
let error_mv = error*1000
let magnitude = abs(error)
meas tran startup_error_6us find error_mv at=6u
meas tran startup_error_end find error_mv at=19.99u
let final = magnitude[length(magnitude)-1]
let within1 = -1
let within2 = -1
if final < 1e-3
  meas tran startup_within_1mv when magnitude=1e-3 cross=last
  let within1 = startup_within_1mv*1e6
end
if final < 2e-3
  meas tran startup_within_2mv when magnitude=2e-3 cross=last
  let within2 = startup_within_2mv*1e6
end
echo "startup_error_6us_mv = $&startup_error_6us"
echo "startup_error_20us_mv = $&startup_error_end"
echo "startup_within_1mv_us = $&within1"
echo "startup_within_2mv_us = $&within2"

* en dropped for 1.5 us from 2 us with the supply steady
let steady = vector(4)
let steady[0] = 0
let steady[1] = $vsup
let steady[2] = 1
let steady[3] = $vsup
let high = vector(7)*0
let high[0] = $vsup
let high[1] = $vsup
let drop = vector(10)*0
let drop[1] = $vsup
let drop[2] = 2u
let drop[3] = $vsup
let drop[4] = 2.01u
let drop[6] = 3.5u
let drop[8] = 3.51u
let drop[9] = $vsup
alter @vcode3[pulse] = high
alter @vsupply[pwl] = steady
alter @ven[pwl] = drop
tran 10n 20u
let error = v(vcomp) - $vcompop
let error_mv = error*1000
let magnitude = abs(error)
meas tran en_error_end find error_mv at=19.99u
let final = magnitude[length(magnitude)-1]
let within1 = -1
if final < 1e-3
  meas tran en_within_1mv when magnitude=1e-3 cross=last
  let within1 = (en_within_1mv - 3.51u)*1e6
end
echo "en_error_20us_mv = $&en_error_end"
echo "en_within_1mv_us = $&within1"
echo "bench done"
.endc
.end
