TSPC divide-by-16 bench
.include header.spice
.include cells.spice

* Supplies
vt16 vdd_t16 0 {vdd}
vaux vdd_aux 0 {vdd}

* Clock through an inverter like the cml2cmos clkdiv driver
vclk src 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
xmpd clk src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnd clk src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Divider under test, loaded by the pfd input and tspc_div2
x16 clk fb vdd_t16 0 tspc_div16
cpfd fb 0 10f
x2 fb tap vdd_aux 0 tspc_div2
clogic tap 0 10f

* Force a start state, which run 0 holds through its operating point
.ic v(x16.q1)=0 v(x16.q2)={vdd} v(x16.q3)=0 v(x16.q4)={vdd} v(x16.y1)=0 v(x16.x2)=0 v(x16.y3)={vdd}

.options method=trap
.control
echo "bench: tspc_div16, netlist kind: transistor (schematic)"
op
let vs = v(vdd_t16)
setplot const
let vsup = op1.vs
let vth = vsup/2

* Run at 2.00, 2.35, 3.00 and 3.50 GHz, from the .ic state through the operating point (start 0) and from the .ic state with every other node at 0 V (start 1)
foreach fmhz 2000 2350 3000 3500
foreach start 0 1
  setplot const
  let per = 1/($fmhz*1e6)
  let pw = per/2 - 30p
  let tstep = per/50
  let tstop = 60*per
  echo "running $fmhz MHz, start state $start"
  alter @vclk[pulse] = [ 0 $&vsup 0 30p 30p $&pw $&per ]
  if $start eq 1
    tran $&tstep $&tstop 0 $&tstep uic
  else
    tran $&tstep $&tstop 0 $&tstep
  end
  let n = length(time)
  let q0 = v(x16.q1)[0]
  echo "q_at_start_{$fmhz}_{$start} = $&q0"
  let tnext = time[1,n-1]
  let ta = 0
  let tb = 0
  let tx = 20*per
  meas tran ta when v(fb)=$&vth rise=1 td=$&tx
  meas tran tb when v(fb)=$&vth rise=2 td=$&tx
  let inwin = (tnext gt ta) and (tnext le tb)
  let b = v(clk) gt vth
  let d = b[1,n-1] - b[0,n-2]
  let edges = mean((d gt 0.5) and inwin)*(n-1)
  echo "clk_edges_per_fb_{$fmhz}_{$start} = $&edges"
  let tx = ta - 8*per
  meas tran tc4 when v(x16.c4)=$&vth rise=1 td=$&tx
  let tx = tc4 - 4*per
  meas tran tc3 when v(x16.c3)=$&vth rise=1 td=$&tx
  let tx = tc3 - 2*per
  meas tran tc2 when v(x16.c2)=$&vth rise=1 td=$&tx
  let tx = tc2 - per
  meas tran tc when v(clk)=$&vth rise=1 td=$&tx
  let delay = (ta-tc)*1e12
  echo "delay_clk_to_fb_ps_{$fmhz}_{$start} = $&delay"
  meas tran it16 avg i(vt16) from=$&ta to=$&tb
  let p = -it16*vsup*1e3
  echo "power_tspc_div16_mw_{$fmhz}_{$start} = $&p"
  destroy all
end
end
.endc
.end
