* Charge pump bench
* currents against vctrl, Icp*R1 over temperature, vctrl node capacitance, hold settling
.include header.spice
.include cells.spice

* Supply and a 100 kOhm vref09 divider like the bias block's
vsup vdd 0 {vdd}
vgnd vss 0 0
rref1 vdd vref09 100k
rref2 vref09 0 100k

* Static switch levels through 200 ohm
vhi hi 0 {vdd}
vlo lo 0 0
rhi hi h 200
rlo lo l 200

* One pump copy per state and vctrl, each with an ideal 25 uA bias
ibu0 vdd ibu0 dc 25u
xcpu0 h l l h l vcu0 vref09 ibu0 vdd vss cp
vou0 vcu0 0 dc 0.35
ibd0 vdd ibd0 dc 25u
xcpd0 l h h l l vcd0 vref09 ibd0 vdd vss cp
vod0 vcd0 0 dc 0.35
ibo0 vdd ibo0 dc 25u
xcpo0 l h l h l vco0 vref09 ibo0 vdd vss cp
voo0 vco0 0 dc 0.35 ac 1
ibu1 vdd ibu1 dc 25u
xcpu1 h l l h l vcu1 vref09 ibu1 vdd vss cp
vou1 vcu1 0 dc 0.6
ibd1 vdd ibd1 dc 25u
xcpd1 l h h l l vcd1 vref09 ibd1 vdd vss cp
vod1 vcd1 0 dc 0.6
ibo1 vdd ibo1 dc 25u
xcpo1 l h l h l vco1 vref09 ibo1 vdd vss cp
voo1 vco1 0 dc 0.6 ac 1
ibu2 vdd ibu2 dc 25u
xcpu2 h l l h l vcu2 vref09 ibu2 vdd vss cp
vou2 vcu2 0 dc 0.9
ibd2 vdd ibd2 dc 25u
xcpd2 l h h l l vcd2 vref09 ibd2 vdd vss cp
vod2 vcd2 0 dc 0.9
ibo2 vdd ibo2 dc 25u
xcpo2 l h l h l vco2 vref09 ibo2 vdd vss cp
voo2 vco2 0 dc 0.9 ac 1
ibu3 vdd ibu3 dc 25u
xcpu3 h l l h l vcu3 vref09 ibu3 vdd vss cp
vou3 vcu3 0 dc 1.2
ibd3 vdd ibd3 dc 25u
xcpd3 l h h l l vcd3 vref09 ibd3 vdd vss cp
vod3 vcd3 0 dc 1.2
ibo3 vdd ibo3 dc 25u
xcpo3 l h l h l vco3 vref09 ibo3 vdd vss cp
voo3 vco3 0 dc 1.2 ac 1
ibu4 vdd ibu4 dc 25u
xcpu4 h l l h l vcu4 vref09 ibu4 vdd vss cp
vou4 vcu4 0 dc 1.45
ibd4 vdd ibd4 dc 25u
xcpd4 l h h l l vcd4 vref09 ibd4 vdd vss cp
vod4 vcd4 0 dc 1.45
ibo4 vdd ibo4 dc 25u
xcpo4 l h l h l vco4 vref09 ibo4 vdd vss cp
voo4 vco4 0 dc 1.45 ac 1

* Kit R1 alone for Icp*R1
vr rtop 0 1
xr1 rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=124.7

* Hold from 0.35 V and 1.45 V with the filter attached
vhold hstep 0 pulse(0 {vdd} 10n 50p 50p 1 2)
rhold hstep hh 200
ibh1 vdd ibh1 dc 25u
xcph1 l h l h hh vh1 vref09 ibh1 vdd vss cp
xlpfh1 vh1 vss lpf
ibh2 vdd ibh2 dc 25u
xcph2 l h l h hh vh2 vref09 ibh2 vdd vss cp
xlpfh2 vh2 vss lpf
.ic v(vh1)=0.35 v(xlpfh1.z)=0.35 v(vh2)=1.45 v(xlpfh2.z)=1.45

.control
echo "bench = cp, netlist = transistor"
op
echo "vdd_V = $&v(vdd)"
echo "vref09_V = $&v(vref09)"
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
let isup = -1e6*vsup#branch/15
echo "supply_per_pump_uA = $&isup"
* Measure the idle node capacitance at 1 MHz
ac lin 1 1meg 1meg
let cn = -1e15*imag(voo0#branch)/(2*pi*1e6)
echo "cnode_fF_0p35 = $&cn"
let cn = -1e15*imag(voo2#branch)/(2*pi*1e6)
echo "cnode_fF_0p9 = $&cn"
let cn = -1e15*imag(voo4#branch)/(2*pi*1e6)
echo "cnode_fF_1p45 = $&cn"
* Settle vctrl in hold
tran 2n 4u uic
meas tran vh1_end find v(vh1) at=4u
meas tran vh2_end find v(vh2) at=4u
meas tran vref_end find v(vref09) at=4u
let e1 = abs(v(vh1)-v(vref09))
let e2 = abs(v(vh2)-v(vref09))
meas tran t_settle_low when e1=0.01 fall=last
meas tran t_settle_high when e2=0.01 fall=last
let tl = 1e6*(t_settle_low-10e-9)
let th = 1e6*(t_settle_high-10e-9)
echo "hold_settle_us_from_0p35 = $&tl"
echo "hold_settle_us_from_1p45 = $&th"
let d1 = 1e3*(vh1_end-vref_end)
let d2 = 1e3*(vh2_end-vref_end)
echo "hold_error_mV_from_0p35 = $&d1"
echo "hold_error_mV_from_1p45 = $&d2"
* Print Icp*R1 at three temperatures, Icp the mean of up and dn at 0.9 V
option temp=-40
op
let icp = 1e6*(vou2#branch - vod2#branch)/2
let r1 = -1e-3/vr#branch
let icpr = 1e-3*icp*r1
echo "r1_kohm_m40 = $&r1"
echo "icp_uA_m40 = $&icp"
echo "icp_r1_V_m40 = $&icpr"
option temp=27
op
let icp = 1e6*(vou2#branch - vod2#branch)/2
let r1 = -1e-3/vr#branch
let icpr = 1e-3*icp*r1
echo "r1_kohm_27 = $&r1"
echo "icp_uA_27 = $&icp"
echo "icp_r1_V_27 = $&icpr"
option temp=105
op
let icp = 1e6*(vou2#branch - vod2#branch)/2
let r1 = -1e-3/vr#branch
let icpr = 1e-3*icp*r1
echo "r1_kohm_105 = $&r1"
echo "icp_uA_105 = $&icp"
echo "icp_r1_V_105 = $&icpr"
.endc
.end
