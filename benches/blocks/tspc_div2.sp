TSPC divide-by-2 bench
.include header.spice
.include cells.spice

* Supplies
vt2 vdd_t2 0 {vdd}
vaux vdd_aux 0 {vdd}

* Clock through an inverter like the tspc_div16 output
vclk src 0 pulse(0 {vdd} 0 60p 60p 3.94n 8n)
xmpd clk src vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpfd clk 0 10f

* Divider under test, loaded by the logic input
x2 clk tap vdd_t2 0 tspc_div2
clogic tap 0 10f

* Force a start state, which run 0 holds through its operating point
.ic v(x2.q1)={vdd} v(x2.y1)=0 v(x2.x1)=0

.options method=trap
.control
echo "bench: tspc_div2, netlist kind: transistor (schematic)"
op
let vs = v(vdd_t2)
setplot const
let vsup = op1.vs
let vth = vsup/2

* Run at 125 MHz from the .ic state through the operating point (start 0) and from the .ic state with every other node at 0 V (start 1), and at 1 GHz
foreach fmhz 125 1000
foreach start 0 1
  setplot const
  let per = 1/($fmhz*1e6)
  let pw = per/2 - 60p
  let tstep = per/50
  let tstop = 12*per
  echo "running $fmhz MHz, start state $start"
  alter @vclk[pulse] = [ 0 $&vsup 0 60p 60p $&pw $&per ]
  if $start eq 1
    tran $&tstep $&tstop 0 $&tstep uic
  else
    tran $&tstep $&tstop 0 $&tstep
  end
  let n = length(time)
  let q0 = v(x2.q1)[0]
  echo "q_at_start_{$fmhz}_{$start} = $&q0"
  let tnext = time[1,n-1]
  let ta = 0
  let tb = 0
  let tx = 4*per
  meas tran ta when v(tap)=$&vth rise=1 td=$&tx
  meas tran tb when v(tap)=$&vth rise=2 td=$&tx
  let inwin = (tnext gt ta) and (tnext le tb)
  let b = v(clk) gt vth
  let d = b[1,n-1] - b[0,n-2]
  let edges = mean((d gt 0.5) and inwin)*(n-1)
  echo "clk_edges_per_tap_{$fmhz}_{$start} = $&edges"
  let tx = ta - per
  meas tran tc when v(clk)=$&vth rise=1 td=$&tx
  let delay = (ta-tc)*1e12
  echo "delay_clk_to_tap_ps_{$fmhz}_{$start} = $&delay"
  meas tran tf when v(tap)=$&vth fall=1 td=$&ta
  let duty = (tf-ta)/(tb-ta)*100
  echo "tap_duty_pct_{$fmhz}_{$start} = $&duty"
  meas tran it2 avg i(vt2) from=$&ta to=$&tb
  let p = -it2*vsup*1e6
  echo "power_tspc_div2_uw_{$fmhz}_{$start} = $&p"
  destroy all
end
end
.endc
.end
