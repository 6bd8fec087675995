Bias block testbench
.include header.spice
.include cells.spice

* Supplies, the block's own supply measured alone
vblock vddb 0 {vdd}
vdrive vddd 0 {vdd}

* Drive en through two kit inverters from a 100 ps edge
vstep enstep 0 dc 0 pulse(0 {vdd} 0.2u 100p 100p 3u 4u)
vforce enin enstep 0
xdrv1p enmid enin vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n enmid enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p en enmid vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2n en enmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Device under test
xdut en cp vco div buf bufq comp vref09 vddb 0 bias

* Load every output with a diode nfet_01v8 W = 4 um, L = 1 um
vmcp cp cpl 0
vmvco vco vcol 0
vmdiv div divl 0
vmbuf buf bufl 0
vmbufq bufq bufql 0
vmcomp comp compl 0
xlcp cpl cpl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvco vcol vcol 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldiv divl divl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf bufl bufl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbufq bufql bufql 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcomp compl compl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load vref09 with a pump input gate
xlref 0 vref09 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stand-in for the loop filter's R1, 29 kOhm at tt
vr1 r1top 0 0.725
xr1 r1top 0 0 sky130_fd_pr__res_high_po w=1.41 l=124.61

.options method=trap
.control
echo "netlist = transistor schematic, analog/bias.spice"
op
let corner_vdd = v(vddb)
set supply = $&corner_vdd
print corner_vdd
echo "corner_temp = $temp"

* Start-up from en rising, off, then a second start
echo "running the start-up transient"
tran 1n 7.2u 0 5n
meas tran t_en_rise when v(en)=0.9 rise=1
meas tran t_en_rise2 when v(en)=0.9 rise=2
meas tran ibias_cp_en_low find i(vmcp) at=0.15u
meas tran ibias_vco_en_low find i(vmvco) at=0.15u
meas tran ibias_div_en_low find i(vmdiv) at=0.15u
meas tran ibias_buf_en_low find i(vmbuf) at=0.15u
meas tran ibias_bufq_en_low find i(vmbufq) at=0.15u
meas tran ibias_comp_en_low find i(vmcomp) at=0.15u
meas tran vref09_en_low find v(vref09) at=0.15u
meas tran iblock_en_low find i(vblock) at=0.15u
let idd_en_low = -iblock_en_low
echo "idd_en_low = $&idd_en_low"

* Settle to 2 % of the value at the end of each enabled stretch
* Find the last sample outside the band from the vectors, because a meas on a band edge that is never crossed fails.
let index = vector(length(time))
foreach name cp vco div buf bufq comp
  foreach pass 1 2
    if $pass = 1
      let tstart = t_en_rise
      let tfinal = 3.15u
    else
      let tstart = t_en_rise2
      let tfinal = 7.15u
    end
    meas tran final find i(vm$name) at=$&tfinal
    let current = i(vm$name)
    let outside = (abs(current - final) gt 0.02*abs(final)) and (time ge tstart) and (time le tfinal)
    let last = vecmax(outside*index)
    let settle = 0
    if last > 0
      let next = last + 1
      let level = 0.98*final
      if current[last] > final
        let level = 1.02*final
      end
      let crossing = time[last] + (level - current[last])*(time[next] - time[last])/(current[next] - current[last])
      let settle = crossing - tstart
    end
    echo "settle_ibias_{$name}_start$pass = $&settle"
  end
end

* Operating point with en high against temperature
echo "running the operating points at -40, 27 and 105 C"
alter vforce dc = $supply
foreach t -40 27 105
  if $t < 0
    set tname = m40
  else
    set tname = $t
  end
  option temp = $t
  op
  let icp = i(vmcp)
  let r1 = 0.725/(-i(vr1))
  let icp_r1 = icp*r1
  let icp_r1_per_vdd = icp_r1/$supply
  let idd = -i(vblock)
  let power = idd*$supply
  echo "ibias_cp_t$tname = $&icp"
  echo "ibias_vco_t$tname = $&i(vmvco)"
  echo "ibias_div_t$tname = $&i(vmdiv)"
  echo "ibias_buf_t$tname = $&i(vmbuf)"
  echo "ibias_bufq_t$tname = $&i(vmbufq)"
  echo "ibias_comp_t$tname = $&i(vmcomp)"
  echo "pin_cp_t$tname = $&v(cp)"
  echo "pin_vco_t$tname = $&v(vco)"
  echo "pin_comp_t$tname = $&v(comp)"
  echo "vref09_t$tname = $&v(vref09)"
  echo "r1_t$tname = $&r1"
  echo "icp_r1_t$tname = $&icp_r1"
  echo "icp_r1_per_vdd_t$tname = $&icp_r1_per_vdd"
  echo "idd_t$tname = $&idd"
  echo "power_t$tname = $&power"
end
.endc
.end
