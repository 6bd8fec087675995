Divider chain bench: cml_div2, cml2cmos, tspc_div16, tspc_div2
.include header.spice
.include cells.spice

* Supplies, one a block for its power figure
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
vt16 vdd_t16 0 {vdd}
vt2 vdd_t2 0 {vdd}
vaux vdd_aux 0 {vdd}

* Bias block on the auxiliary rail, a meter on each output in use
xbias vdd_aux biascp biasvco biasdiv biasbuf biasbufq biascomp vref09 vdd_aux 0 bias
vmdiv biasdiv ibias_div 0
vmbuf biasbuf ibias_buf 0
vmq biasbufq ibias_q 0

* End the pump, oscillator and compensation outputs in their blocks' input diodes
xendcp biascp biascp 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xendvco biasvco biasvco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xendcomp biascomp biascomp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tank stand-in, 0.5 V a side around 0.9 V through 100 ohm
vsp srcp 0 dc 0.9 sin(0.9 0.5 4e9) ac 0.5
vsn srcn 0 dc 0.9 sin(0.9 -0.5 4e9) ac 0.5 180
rsp srcp inp 100
rsn srcn inn 100

* Chain under test
xdiv inp inn ip in qp qn ibias_div vdd_div 0 cml_div2
xbuf ip in clk2g clkdiv ibias_buf vdd_buf 0 cml2cmos
x16 clkdiv fb vdd_t16 0 tspc_div16
x2 fb tap vdd_t2 0 tspc_div2

* Loads: PHY, pfd input, logic input, and a second buffer on Q
cphy clk2g 0 100f
cpfd fb 0 10f
clogic tap 0 10f
xqbuf qp qn qclk qdiv ibias_q vdd_aux 0 cml2cmos
cqclk qclk 0 10f
cqdiv qdiv 0 10f

.options method=trap
.control
echo "bench: divider chain, netlist kind: transistor (schematic)"

* Measure the input capacitance at the balanced bias point
op
let vs = v(vdd_div)
setplot const
let vsup = op1.vs
let vth = vsup/2
setplot op1
echo "supply = $&vsup"
let ibias_div_ua = 1e6*i(vmdiv)
let ibias_buf_ua = 1e6*i(vmbuf)
let ibias_q_ua = 1e6*i(vmq)
echo "ibias_div_uA = $&ibias_div_ua"
echo "ibias_buf_uA = $&ibias_buf_ua"
echo "ibias_q_uA = $&ibias_q_ua"
ac lin 1 4e9 4e9
let yin = -i(vsp)/v(inp)
let cin = imag(yin)/(2*pi*4e9)
let cin_ff = real(cin)*1e15
echo "cml_div2_cin_ff = $&cin_ff"

* Run the chain at 4.0 GHz
echo "running 4.0 GHz, 44 ns"
alter @vsp[sin] = [ 0.9 0.5 4e9 ]
alter @vsn[sin] = [ 0.9 -0.5 4e9 ]
tran 5p 44n 0 5p
let vin = v(inp)-v(inn)
let vi = v(ip)-v(in)
let n = length(time)
let tnext = time[1,n-1]

* Count edges between two tap edges
meas tran ta1 when v(tap)=$&vth rise=1 td=8n
meas tran ta2 when v(tap)=$&vth rise=2 td=8n
let inwin = (tnext gt ta1) and (tnext le ta2)
let b = vin gt 0
let d = b[1,n-1] - b[0,n-2]
let in_edges = mean((d gt 0.5) and inwin)*(n-1)
let b = vi gt 0
let d = b[1,n-1] - b[0,n-2]
let ip_edges = mean((d gt 0.5) and inwin)*(n-1)
let b = v(clkdiv) gt vth
let d = b[1,n-1] - b[0,n-2]
let clkdiv_edges = mean((d gt 0.5) and inwin)*(n-1)
let b = v(fb) gt vth
let d = b[1,n-1] - b[0,n-2]
let fb_edges = mean((d gt 0.5) and inwin)*(n-1)
echo "input_edges_per_tap = $&in_edges"
echo "ip_edges_per_tap = $&ip_edges"
echo "clkdiv_edges_per_tap = $&clkdiv_edges"
echo "fb_edges_per_tap = $&fb_edges"
let ratio_ip = in_edges/ip_edges
let ratio_fb = in_edges/fb_edges
let ratio_tap = in_edges
echo "ratio_ip = $&ratio_ip"
echo "ratio_fb = $&ratio_fb"
echo "ratio_tap = $&ratio_tap"

* Trace one fb rising edge back to its input edge
meas tran tfb when v(fb)=$&vth rise=1 td=$&ta1
let tx = tfb - 2n
meas tran tc4 when v(x16.c4)=$&vth rise=1 td=$&tx
let tx = tc4 - 1n
meas tran tc3 when v(x16.c3)=$&vth rise=1 td=$&tx
let tx = tc3 - 0.5n
meas tran tc2 when v(x16.c2)=$&vth rise=1 td=$&tx
let tx = tc2 - 0.25n
meas tran tcd when v(clkdiv)=$&vth rise=1 td=$&tx
let tx = tcd - 0.5n
meas tran tip when vi=0 rise=1 td=$&tx
let tx = tip - 0.25n
meas tran tin when vin=0 rise=1 td=$&tx
let delay_in_to_fb_ps = (tfb-tin)*1e12
let delay_cml_ps = (tip-tin)*1e12
let delay_buf_ps = (tcd-tip)*1e12
let delay_tspc16_ps = (tfb-tcd)*1e12
echo "delay_in_to_fb_ps = $&delay_in_to_fb_ps"
echo "delay_cml_div2_ps = $&delay_cml_ps"
echo "delay_cml2cmos_clkdiv_ps = $&delay_buf_ps"
echo "delay_tspc_div16_ps = $&delay_tspc16_ps"
meas tran ttap when v(tap)=$&vth cross=1 td=$&tfb
let delay_fb_to_tap_ps = (ttap-tfb)*1e12
echo "delay_tspc_div2_ps = $&delay_fb_to_tap_ps"

* Read the clk2g duty cycle and edges
meas tran tr1 when v(clk2g)=$&vth rise=1 td=30n
meas tran tr2 when v(clk2g)=$&vth rise=11 td=30n
meas tran tf1 when v(clk2g)=$&vth fall=1 td=$&tr1
let duty = (tf1-tr1)/((tr2-tr1)/10)*100
echo "clk2g_duty_pct = $&duty"
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran trise trig v(clk2g) val=$&v20 rise=1 td=$&tf1 targ v(clk2g) val=$&v80 rise=1 td=$&tf1
meas tran tfall trig v(clk2g) val=$&v80 fall=1 td=$&tr1 targ v(clk2g) val=$&v20 fall=1 td=$&tr1
let clk2g_rise_ps = trise*1e12
let clk2g_fall_ps = tfall*1e12
echo "clk2g_rise_ps = $&clk2g_rise_ps"
echo "clk2g_fall_ps = $&clk2g_fall_ps"
meas tran iph max vi from=20n to=40n
echo "cml_div2_diff_swing_pk = $&iph"

* Read the power of each block over whole tap periods
meas tran idiv avg i(vdiv) from=$&ta1 to=$&ta2
meas tran ibuf avg i(vbuf) from=$&ta1 to=$&ta2
meas tran it16 avg i(vt16) from=$&ta1 to=$&ta2
meas tran it2 avg i(vt2) from=$&ta1 to=$&ta2
let p_div = -idiv*vsup*1e3
let p_buf = -ibuf*vsup*1e3
let p_t16 = -it16*vsup*1e3
let p_t2 = -it2*vsup*1e3
echo "power_cml_div2_mw = $&p_div"
echo "power_cml2cmos_mw = $&p_buf"
echo "power_tspc_div16_mw = $&p_t16"
echo "power_tspc_div2_mw = $&p_t2"

* Sweep the input frequency at 0.5 V a side, checking /2 and /32 between the last two fb edges
* Find the fb edges from the vectors, because past the divider's range fb can stop and a meas would fail.
foreach fmhz 500 1500 2500 3400 4700 5500 6500 7500 8500
  setplot const
  let amp = 0.5
  let fin = $fmhz*1e6
  let tstep = 1/(50*fin)
  let tstop = 6n + 2.4*32/fin
  echo "running $fmhz MHz"
  alter @vsp[sin] = [ 0.9 $&amp $&fin ]
  alter @vsn[sin] = [ 0.9 -$&amp $&fin ]
  tran $&tstep $&tstop 0 $&tstep
  let vin = v(inp)-v(inn)
  let vi = v(ip)-v(in)
  let n = length(time)
  let tnext = time[1,n-1]
  let ta = 0
  let tb = 0
  let fbv = v(fb)
  let rising = ((fbv[1,n-1] gt vth) - (fbv[0,n-2] gt vth)) gt 0.5
  let index = vector(n-1)
  let tx = tstop - 1.2*32/fin
  foreach edge b a
    let after = rising and (tnext gt tx)
    let k = vecmin(after*index + (1 - after)*n)
    if k < n
      let t$edge = time[k] + (vth - fbv[k])*(time[k+1] - time[k])/(fbv[k+1] - fbv[k])
      let tx = t$edge - 1.2*32/fin
    end
  end
  let inwin = (tnext gt ta) and (tnext le tb)
  let b = vin gt 0
  let d = b[1,n-1] - b[0,n-2]
  let in_edges = mean((d gt 0.5) and inwin)*(n-1)
  let b = vi gt 0
  let d = b[1,n-1] - b[0,n-2]
  let ip_edges = mean((d gt 0.5) and inwin)*(n-1)
  let ok = (in_edges eq 32) and (ip_edges eq 16) and (tb gt ta)
  echo "edges_$fmhz = $&in_edges"
  echo "divides_ok_$fmhz = $&ok"
  destroy all
end

* Repeat the band ends at the smallest and largest tank swing
foreach amv 400 700
foreach fmhz 3400 4700
  setplot const
  let amp = $amv*1e-3
  let fin = $fmhz*1e6
  let tstep = 1/(50*fin)
  let tstop = 6n + 2.4*32/fin
  echo "running $fmhz MHz at $amv mV"
  alter @vsp[sin] = [ 0.9 $&amp $&fin ]
  alter @vsn[sin] = [ 0.9 -$&amp $&fin ]
  tran $&tstep $&tstop 0 $&tstep
  let vin = v(inp)-v(inn)
  let vi = v(ip)-v(in)
  let n = length(time)
  let tnext = time[1,n-1]
  let ta = 0
  let tb = 0
  let fbv = v(fb)
  let rising = ((fbv[1,n-1] gt vth) - (fbv[0,n-2] gt vth)) gt 0.5
  let index = vector(n-1)
  let tx = tstop - 1.2*32/fin
  foreach edge b a
    let after = rising and (tnext gt tx)
    let k = vecmin(after*index + (1 - after)*n)
    if k < n
      let t$edge = time[k] + (vth - fbv[k])*(time[k+1] - time[k])/(fbv[k+1] - fbv[k])
      let tx = t$edge - 1.2*32/fin
    end
  end
  let inwin = (tnext gt ta) and (tnext le tb)
  let b = vin gt 0
  let d = b[1,n-1] - b[0,n-2]
  let in_edges = mean((d gt 0.5) and inwin)*(n-1)
  let b = vi gt 0
  let d = b[1,n-1] - b[0,n-2]
  let ip_edges = mean((d gt 0.5) and inwin)*(n-1)
  let ok = (in_edges eq 32) and (ip_edges eq 16) and (tb gt ta)
  echo "edges_{$fmhz}_{$amv}mv = $&in_edges"
  echo "divides_ok_{$fmhz}_{$amv}mv = $&ok"
  destroy all
end
end
.endc
.end
