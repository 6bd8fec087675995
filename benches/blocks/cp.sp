* Charge pump bench
* currents against vctrl, Icp*R1 over temperature, vctrl node capacitance, hold settling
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

* Pump supply, and the bias blocks on their own supply so that the pump's figure stays its own
vsup vdd 0 {vdd}
vbiassup vbias 0 {vdd}
vgnd vss 0 0

* Static switch levels through 200 ohm
vhi hi 0 {vdd}
vlo lo 0 0
rhi hi h 200
rlo lo l 200

* One pump copy per state and vctrl
* Each copy has its own bias block, so that every pump input sees the block's own output and its own vref09.
xcpu0 h l l h l vcu0 refu0 ibu0 vdd vbias vss biasedcp
vou0 vcu0 0 dc 0.35
xcpd0 l h h l l vcd0 refd0 ibd0 vdd vbias vss biasedcp
vod0 vcd0 0 dc 0.35
xcpo0 l h l h l vco0 refo0 ibo0 vdd vbias vss biasedcp
voo0 vco0 0 dc 0.35 ac 1
xcpu1 h l l h l vcu1 refu1 ibu1 vdd vbias vss biasedcp
vou1 vcu1 0 dc 0.6
xcpd1 l h h l l vcd1 refd1 ibd1 vdd vbias vss biasedcp
vod1 vcd1 0 dc 0.6
xcpo1 l h l h l vco1 refo1 ibo1 vdd vbias vss biasedcp
voo1 vco1 0 dc 0.6 ac 1
xcpu2 h l l h l vcu2 refu2 ibu2 vdd vbias vss biasedcp
vou2 vcu2 0 dc 0.9
xcpd2 l h h l l vcd2 refd2 ibd2 vdd vbias vss biasedcp
vod2 vcd2 0 dc 0.9
xcpo2 l h l h l vco2 refo2 ibo2 vdd vbias vss biasedcp
voo2 vco2 0 dc 0.9 ac 1
xcpu3 h l l h l vcu3 refu3 ibu3 vdd vbias vss biasedcp
vou3 vcu3 0 dc 1.2
xcpd3 l h h l l vcd3 refd3 ibd3 vdd vbias vss biasedcp
vod3 vcd3 0 dc 1.2
xcpo3 l h l h l vco3 refo3 ibo3 vdd vbias vss biasedcp
voo3 vco3 0 dc 1.2 ac 1
xcpu4 h l l h l vcu4 refu4 ibu4 vdd vbias vss biasedcp
vou4 vcu4 0 dc 1.45
xcpd4 l h h l l vcd4 refd4 ibd4 vdd vbias vss biasedcp
vod4 vcd4 0 dc 1.45
xcpo4 l h l h l vco4 refo4 ibo4 vdd vbias vss biasedcp
voo4 vco4 0 dc 1.45 ac 1

* Kit R1 alone for Icp*R1
vr rtop 0 1
xr1 rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=124.7

* Hold from 0.35 V and 1.45 V with the filter attached
vhold hstep 0 pulse(0 {vdd} 10n 50p 50p 1 2)
rhold hstep hh 200
xcph1 l h l h hh vh1 refh1 ibh1 vdd vbias vss biasedcp
xlpfh1 vh1 vss lpf
xcph2 l h l h hh vh2 refh2 ibh2 vdd vbias vss biasedcp
xlpfh2 vh2 vss lpf
.ic v(vh1)=0.35 v(xlpfh1.z)=0.35 v(vh2)=1.45 v(xlpfh2.z)=1.45

.control
echo "bench = cp, netlist = transistor"
op
echo "vdd_V = $&v(vdd)"
echo "vref09_V = $&v(refo2)"
let ibias = 1e6*i(v.xcpo2.vinput)
echo "ibias_cp_uA = $&ibias"
echo "ibias_node_V = $&v(ibo2)"
* Print currents and mismatch
let iu = 1e6*vou0#branch
let id = -1e6*vod0#branch
let io = 1e6*voo0#branch
let mm = 200*(iu-id)/(iu+id)
echo "iup_uA_0p35 = $&iu"
echo "idn_uA_0p35 = $&id"
echo "idle_uA_0p35 = $&io"
echo "mismatch_pct_0p35 = $&mm"
let iu = 1e6*vou1#branch
let id = -1e6*vod1#branch
let io = 1e6*voo1#branch
let mm = 200*(iu-id)/(iu+id)
echo "iup_uA_0p6 = $&iu"
echo "idn_uA_0p6 = $&id"
echo "idle_uA_0p6 = $&io"
echo "mismatch_pct_0p6 = $&mm"
let iu = 1e6*vou2#branch
let id = -1e6*vod2#branch
let io = 1e6*voo2#branch
let mm = 200*(iu-id)/(iu+id)
echo "iup_uA_0p9 = $&iu"
echo "idn_uA_0p9 = $&id"
echo "idle_uA_0p9 = $&io"
echo "mismatch_pct_0p9 = $&mm"
let iu = 1e6*vou3#branch
let id = -1e6*vod3#branch
let io = 1e6*voo3#branch
let mm = 200*(iu-id)/(iu+id)
echo "iup_uA_1p2 = $&iu"
echo "idn_uA_1p2 = $&id"
echo "idle_uA_1p2 = $&io"
echo "mismatch_pct_1p2 = $&mm"
let iu = 1e6*vou4#branch
let id = -1e6*vod4#branch
let io = 1e6*voo4#branch
let mm = 200*(iu-id)/(iu+id)
echo "iup_uA_1p45 = $&iu"
echo "idn_uA_1p45 = $&id"
echo "idle_uA_1p45 = $&io"
echo "mismatch_pct_1p45 = $&mm"
* Count each pump's bias input into its supply, as it was counted with a source from vdd
let isup = -1e6*vsup#branch/15 + ibias
echo "supply_per_pump_uA = $&isup"
* Measure the idle node capacitance at 1 MHz
ac lin 1 1meg 1meg
let cn = -1e15*imag(voo0#branch)/(2*pi*1e6)
echo "cnode_fF_0p35 = $&cn"
let cn = -1e15*imag(voo2#branch)/(2*pi*1e6)
echo "cnode_fF_0p9 = $&cn"
let cn = -1e15*imag(voo4#branch)/(2*pi*1e6)
echo "cnode_fF_1p45 = $&cn"
* Settle vctrl in hold to 10 mV of its final value
* Measure from the vectors, because vctrl can end more than 10 mV from vref09 and a meas on that band would fail.
tran 2n 4u
let index = vector(length(time))
foreach side 1 2
  if $side = 1
    set label = "0p35"
  else
    set label = "1p45"
  end
  meas tran final find v(vh$side) at=4u
  meas tran reference find v(refh$side) at=4u
  let held = v(vh$side)
  let outside = (abs(held - final) gt 0.01) and (time ge 10n)
  let last = vecmax(outside*index)
  let next = last + 1
  let level = final - 0.01
  if held[last] > final
    let level = final + 0.01
  end
  let crossing = time[last] + (level - held[last])*(time[next] - time[last])/(held[next] - held[last])
  let settle = 1e6*(crossing - 10n)
  let offset = 1e3*(final - reference)
  echo "hold_settle_us_from_$label = $&settle"
  echo "hold_error_mV_from_$label = $&offset"
end

* Print Icp*R1 at three temperatures
* Icp is the up current at 0.9 V, as the spur bench's pump deck takes it, with the mean of up and dn beside it
foreach celsius -40 27 105
  if $celsius < 0
    set label = m40
  else
    set label = $celsius
  end
  option temp=$celsius
  op
  let r1 = -1e-3/vr#branch
  let icp = 1e6*vou2#branch
  let icpr = 1e-3*icp*r1
  let icpmean = 1e6*(vou2#branch - vod2#branch)/2
  let icpmeanr = 1e-3*icpmean*r1
  echo "r1_kohm_$label = $&r1"
  echo "icp_uA_$label = $&icp"
  echo "icp_r1_V_$label = $&icpr"
  echo "icp_mean_uA_$label = $&icpmean"
  echo "icp_mean_r1_V_$label = $&icpmeanr"
end
.endc
.end
