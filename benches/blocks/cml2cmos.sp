CML to CMOS buffer bench
.include header.spice
.include cells.spice

* Supplies
vbuf vdd_buf 0 {vdd}
vaux vdd_aux 0 {vdd}

* Bias block on the auxiliary rail, a meter on the buffer's output
xbias vdd_aux biascp biasvco biasdiv biasbuf biasbufq biascomp vref09 vdd_aux 0 bias
vmbuf biasbuf ibias_buf 0

* End the unused outputs in their blocks' input diodes
xendcp biascp biascp 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xendvco biasvco biasvco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xenddiv biasdiv biasdiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendbufq biasbufq biasbufq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendcomp biascomp biascomp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML stand-in, 0.25 V a side around vdd - 0.25 V through the 800 ohm latch load, 40 ps edges
vsp srcp 0 pulse({vdd-0.5} {vdd} 0 40p 40p 210p 500p)
vsn srcn 0 pulse({vdd} {vdd-0.5} 0 40p 40p 210p 500p)
rsp srcp inp 800
rsn srcn inn 800

* Buffer under test, with the PHY load and the first divider stage
xbuf inp inn clk2g clkdiv ibias_buf vdd_buf 0 cml2cmos
cphy clk2g 0 100f
x16 clkdiv fb vdd_aux 0 tspc_div16
cpfd fb 0 10f

.options method=trap
.control
echo "bench: cml2cmos, netlist kind: transistor (schematic)"
op
let ibias_buf_ua = 1e6*i(vmbuf)
echo "ibias_buf_uA = $&ibias_buf_ua"
let vs = v(vdd_buf)
setplot const
let vsup = op1.vs
let vth = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let vlo = vsup-0.5

* Run at 1.70, 2.00 and 2.35 GHz
* Measure only after 20 ns, because the self-biased inverters settle with a time constant near 5 ns.
foreach fmhz 1700 2000 2350
  setplot const
  let per = 1/($fmhz*1e6)
  let pw = per/2 - 40p
  let tstep = per/50
  let tstop = 56*per
  let tm = 44*per
  echo "running $fmhz MHz"
  alter @vsp[pulse] = [ $&vlo $&vsup 0 40p 40p $&pw $&per ]
  alter @vsn[pulse] = [ $&vsup $&vlo 0 40p 40p $&pw $&per ]
  tran $&tstep $&tstop 0 $&tstep
  let vin = v(inp)-v(inn)
  meas tran tr1 when v(clk2g)=$&vth rise=1 td=$&tm
  meas tran tr2 when v(clk2g)=$&vth rise=6 td=$&tm
  meas tran tf1 when v(clk2g)=$&vth fall=1 td=$&tr1
  let duty = (tf1-tr1)/((tr2-tr1)/5)*100
  echo "clk2g_duty_pct_{$fmhz} = $&duty"
  meas tran tc1 when v(clkdiv)=$&vth rise=1 td=$&tm
  meas tran tc2 when v(clkdiv)=$&vth rise=6 td=$&tm
  meas tran tcf when v(clkdiv)=$&vth fall=1 td=$&tc1
  let duty = (tcf-tc1)/((tc2-tc1)/5)*100
  echo "clkdiv_duty_pct_{$fmhz} = $&duty"
  let tx = tc1 - per
  meas tran tin when vin=0 rise=1 td=$&tx
  let delay = (tc1-tin)*1e12
  echo "delay_in_to_clkdiv_ps_{$fmhz} = $&delay"
  meas tran trise trig v(clk2g) val=$&v20 rise=1 td=$&tf1 targ v(clk2g) val=$&v80 rise=1 td=$&tf1
  meas tran tfall trig v(clk2g) val=$&v80 fall=1 td=$&tr1 targ v(clk2g) val=$&v20 fall=1 td=$&tr1
  let rise = trise*1e12
  let fall = tfall*1e12
  echo "clk2g_rise_ps_{$fmhz} = $&rise"
  echo "clk2g_fall_ps_{$fmhz} = $&fall"
  meas tran ibuf avg i(vbuf) from=$&tr1 to=$&tr2
  let p = -ibuf*vsup*1e3
  echo "power_cml2cmos_mw_{$fmhz} = $&p"
  destroy all
end
.endc
.end
