* Detector, pump and filter bench at 125 MHz
* equal phase, ref leading and lagging by 100 ps and by 10 ps, five copies
.include header.spice
.include cells.spice

* Pump with a bias block of its own, the block's other outputs ended in their blocks' input diodes
.subckt biasedcp up upb dn dnb hold vctrl vref09 ibias vdd vbias vss
xbias vbias ibias_cp ibias_vco ibias_div ibias_buf ibias_bufq ibias_comp vref09 vbias vss bias
vinput ibias_cp ibias 0
xcp up upb dn dnb hold vctrl vref09 ibias vdd vss cp
xendvco ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xenddiv ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendbuf ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendbufq ibias_bufq ibias_bufq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendcomp ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends biasedcp

* Supplies, split so the equal-phase copy's power can be read, the bias blocks on their own
vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}
vsupc vddc 0 {vdd}
vbiassup vbias 0 {vdd}
vgnd vss 0 0
vhold hold 0 0

* Clocks, 50 ps edges through 100 ohm
vref refs 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
vfb0 fbs0 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
vfbl fbsl 0 pulse(0 {vdd} 2.1n 50p 50p 3.95n 8n)
vfbe fbse 0 pulse(0 {vdd} 1.9n 50p 50p 3.95n 8n)
vfbl10 fbsl10 0 pulse(0 {vdd} 2.01n 50p 50p 3.95n 8n)
vfbe10 fbse10 0 pulse(0 {vdd} 1.99n 50p 50p 3.95n 8n)
rref refs ref 100
rfb0 fbs0 fb0 100
rfbl fbsl fbl 100
rfbe fbse fbe 100
rfbl10 fbsl10 fbl10 100
rfbe10 fbse10 fbe10 100

* Each detector drives its pump and the lock-sample buffer, whose pins carry the logic's two sample flip-flops
* and route (58 fF, as in the loop bench). Copy 0's buffer draws from the detector's supply.

* Equal phase, meter between pump and filter
xpfd0 ref fb0 up0 upb0 dn0 dnb0 vddd vss pfd
xcp0 up0 upb0 dn0 dnb0 hold vp0 vref09 ib0 vddc vbias vss biasedcp
vm0 vp0 vc0 0
xlpf0 vc0 vss lpf
xlock0 up0 upb0 dn0 dnb0 lup0 ldn0 vddd vss lockbuf
clup0 lup0 vss 58f
cldn0 ldn0 vss 58f

* Ref leads by 100 ps
xpfdl ref fbl upl upbl dnl dnbl vdd vss pfd
xcpl upl upbl dnl dnbl hold vpl refl ibl vdd vbias vss biasedcp
vml vpl vcl 0
xlpfl vcl vss lpf
xlockl upl upbl dnl dnbl lupl ldnl vdd vss lockbuf
clupl lupl vss 58f
cldnl ldnl vss 58f

* Ref lags by 100 ps
xpfde ref fbe upe upbe dne dnbe vdd vss pfd
xcpe upe upbe dne dnbe hold vpe refe ibe vdd vbias vss biasedcp
vme vpe vce 0
xlpfe vce vss lpf
xlocke upe upbe dne dnbe lupe ldne vdd vss lockbuf
clupe lupe vss 58f
cldne ldne vss 58f

* Ref leads by 10 ps
xpfdl10 ref fbl10 upl10 upbl10 dnl10 dnbl10 vdd vss pfd
xcpl10 upl10 upbl10 dnl10 dnbl10 hold vpl10 refl10 ibl10 vdd vbias vss biasedcp
vml10 vpl10 vcl10 0
xlpfl10 vcl10 vss lpf
xlockl10 upl10 upbl10 dnl10 dnbl10 lupl10 ldnl10 vdd vss lockbuf
clupl10 lupl10 vss 58f
cldnl10 ldnl10 vss 58f

* Ref lags by 10 ps
xpfde10 ref fbe10 upe10 upbe10 dne10 dnbe10 vdd vss pfd
xcpe10 upe10 upbe10 dne10 dnbe10 hold vpe10 refe10 ibe10 vdd vbias vss biasedcp
vme10 vpe10 vce10 0
xlpfe10 vce10 vss lpf
xlocke10 upe10 upbe10 dne10 dnbe10 lupe10 ldne10 vdd vss lockbuf
clupe10 lupe10 vss 58f
cldne10 ldne10 vss 58f

.ic v(vc0)=0.9 v(xlpf0.z)=0.9 v(vcl)=0.9 v(xlpfl.z)=0.9 v(vce)=0.9 v(xlpfe.z)=0.9 v(vcl10)=0.9 v(xlpfl10.z)=0.9 v(vce10)=0.9 v(xlpfe10.z)=0.9
.options method=trap

.control
echo "bench = pfd, netlist = transistor"
op
echo "vdd_V = $&v(vdd)"
tran 10p 170n
* Read pulse widths in the last full cycle
meas tran up_rise when v(up0)=0.9 rise=1 td=153.9n
meas tran up_fall when v(up0)=0.9 fall=1 td=153.9n
meas tran dn_rise when v(dn0)=0.9 rise=1 td=153.9n
meas tran dn_fall when v(dn0)=0.9 fall=1 td=153.9n
meas tran upb_fall when v(upb0)=0.9 fall=1 td=153.9n
meas tran dnb_fall when v(dnb0)=0.9 fall=1 td=153.9n
meas tran ref_rise when v(ref)=0.9 rise=1 td=153.9n
let wup = 1e12*(up_fall-up_rise)
let wdn = 1e12*(dn_fall-dn_rise)
let clk2q = 1e12*(up_rise-ref_rise)
let skewu = 1e12*(upb_fall-up_rise)
let skewd = 1e12*(dnb_fall-dn_rise)
echo "reset_pulse_up_ps = $&wup"
echo "reset_pulse_dn_ps = $&wdn"
echo "ref_to_up_ps = $&clk2q"
echo "up_upb_cross_skew_ps = $&skewu"
echo "dn_dnb_cross_skew_ps = $&skewd"
* Read when the lock pins fall after REF, which the logic's delayed sample must follow
meas tran lock_up_fall when v(lup0)=0.9 fall=1 td=153.9n
meas tran lock_dn_fall when v(ldn0)=0.9 fall=1 td=153.9n
let lockup = 1e12*(lock_up_fall-ref_rise)
let lockdn = 1e12*(lock_dn_fall-ref_rise)
echo "ref_to_lock_up_fall_ps = $&lockup"
echo "ref_to_lock_dn_fall_ps = $&lockdn"
* Read charge per cycle and ripple over cycles 18 to 20
meas tran q0 integ i(vm0) from=146n to=154n
meas tran ql integ i(vml) from=146n to=154n
meas tran qe integ i(vme) from=146n to=154n
meas tran ql10 integ i(vml10) from=146n to=154n
meas tran qe10 integ i(vme10) from=146n to=154n
let q0f = 1e15*q0
let qlf = 1e15*ql
let qef = 1e15*qe
let spo = 1e12*q0/100e-6
echo "net_charge_equal_fC = $&q0f"
echo "net_charge_ref_leads_100ps_fC = $&qlf"
echo "net_charge_ref_lags_100ps_fC = $&qef"
* Compare the gain within 10 ps with the gain over 100 ps, which a dead zone would lower
let ql10f = 1e15*ql10
let qe10f = 1e15*qe10
let gain_small = (ql10f-qe10f)/(qlf-qef)*10
echo "net_charge_ref_leads_10ps_fC = $&ql10f"
echo "net_charge_ref_lags_10ps_fC = $&qe10f"
echo "gain_10ps_over_100ps = $&gain_small"
echo "static_phase_offset_ps = $&spo"
meas tran vmax max v(vc0) from=146n to=154n
meas tran vmin min v(vc0) from=146n to=154n
meas tran vstart find v(vc0) at=146n
meas tran vend find v(vc0) at=154n
let ripple = 1e3*(vmax-vmin-abs(vend-vstart))
echo "vctrl_ripple_pp_mV = $&ripple"
* Estimate the spur from the 125 MHz part of the ripple, Kvco 150 MHz/V assumed
let vcos = v(vc0)*cos(2*pi*125e6*time)
let vsin = v(vc0)*sin(2*pi*125e6*time)
meas tran ac1 integ vcos from=146n to=154n
meas tran as1 integ vsin from=146n to=154n
let a125 = 2*sqrt(ac1^2+as1^2)/8e-9
let a125m = 1e3*a125
let spur = 20*log10(150e6*a125/(2*125e6))
echo "vctrl_ripple_125M_amplitude_mV = $&a125m"
echo "ref_spur_estimate_dBc = $&spur"
meas tran vc0_end find v(vc0) at=169n
echo "vctrl_after_21_cycles_V = $&vc0_end"
meas tran id avg i(vsupd) from=146n to=154n
meas tran ic avg i(vsupc) from=146n to=154n
meas tran ib avg i(v.xcp0.vinput) from=146n to=154n
let pd = -1e3*id*v(vdd)[0]
let pc = -1e3*ic*v(vdd)[0]
let pb = 1e3*ib*v(vdd)[0]
let ptot = pd+pc+pb
echo "power_pfd_mW = $&pd"
echo "power_cp_mW = $&pc"
echo "power_cp_bias_input_mW = $&pb"
echo "power_pfd_cp_lpf_mW = $&ptot"
.endc
.end
