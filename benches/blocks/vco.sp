VCO bench: band range, tuning, current, swing and start-up
.include header.spice
.include cells.spice

* supplies, the divider load on its own rail
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vss vss 0 0

* bias currents as the bias block sources them
Ivco vdd ibias_vco dc 50u
Icomp vdd ibias_comp dc 5u
Idiv vddload ibias_div dc 50u

* bias enable, given its step only in the start-up run
Ienable vdd ibias_vco pulse(0 0 1n 1n 1n 1 1)

* static codes through 1 k, band 0, tail 4, slope 0, both compensation segments
Vb0 b0src 0 0
Vb1 b1src 0 0
Vb2 b2src 0 0
Vb3 b3src 0 0
Vb4 b4src 0 0
Rb0 b0src b0 1k
Rb1 b1src b1 1k
Rb2 b2src b2 1k
Rb3 b3src b3 1k
Rb4 b4src b4 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 {vdd}
Vs0 s0src 0 0
Vs1 s1src 0 0
Vs2 s2src 0 0
Vs3 s3src 0 0
Rs0 s0src s0 1k
Rs1 s1src s1 1k
Rs2 s2src s2 1k
Rs3 s3src s3 1k
Vcc0 cc0 0 {vdd}
Vcc1 cc1 0 {vdd}

* control voltage from the loop filter side
Vctrl vctrlsrc 0 0.9
Rctrl vctrlsrc vctrl 1k

* oscillator, divider input as the tank load
Xvco outp outn vctrl b0 b1 b2 b3 b4 t0 t1 t2 s0 s1 s2 s3 cc0 cc1 ibias_vco ibias_comp vdd vss vco
Xdiv outp outn ip in qp qn ibias_div vddload vss cml_div2
Cip ip vss 10f
Cin in vss 10f
Cqp qp vss 10f
Cqn qn vss 10f

* 60 fC kick that stands in for noise, since the operating point is balanced
Ikick vss outp pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)

.options method=trap
.save v(outp) v(outn) v(vctrl) i(vdd) v(xvco.vcomp)

.control
echo netlist kind: schematic

* set the band code and measure each control voltage
foreach code 0 15 16 31 19
  let lvl = 1.8*($code - 2*floor($code/2))
  alter vb0 dc = $&lvl
  let lvl = 1.8*(floor($code/2) - 2*floor($code/4))
  alter vb1 dc = $&lvl
  let lvl = 1.8*(floor($code/4) - 2*floor($code/8))
  alter vb2 dc = $&lvl
  let lvl = 1.8*(floor($code/8) - 2*floor($code/16))
  alter vb3 dc = $&lvl
  let lvl = 1.8*(floor($code/16) - 2*floor($code/32))
  alter vb4 dc = $&lvl
  foreach vc 035 080 090 100 145
    let vcv = $vc/100
    alter vctrl dc = $&vcv
    tran 5p 35n
    let d = v(outp) - v(outn)
    meas tran ta when d=0 rise=1 td=20n
    meas tran tb when d=0 rise=41 td=20n
    let f = 40/(tb - ta)/1e9
    echo f_code{$code}_v{$vc} = $&f
    if $vc = 090
      meas tran swing max d from=25n to=35n
      meas tran common avg v(outp) from=25n to=35n
      meas tran supply avg i(vdd) from=25n to=35n
      meas tran vcompavg avg v(xvco.vcomp) from=25n to=35n
      let supply = -supply*1e3
      echo swing_diff_peak_code{$code} = $&swing
      echo common_mode_code{$code} = $&common
      echo supply_ma_code{$code} = $&supply
      echo vcomp_code{$code} = $&vcompavg
    end
    destroy all
  end
end

* temperature at -40, 27 and 105 C at band 19, 0.9 V, slope code 0 then 15
alter vctrl dc = 0.9
foreach slope 0 15
  let lvl = 1.8*($slope/15)
  alter vs0 dc = $&lvl
  alter vs1 dc = $&lvl
  alter vs2 dc = $&lvl
  alter vs3 dc = $&lvl
  foreach kelvin 233 300 378
    let celsius = $kelvin - 273
    option temp = $&celsius
    tran 5p 35n
    let d = v(outp) - v(outn)
    meas tran ta when d=0 rise=1 td=20n
    meas tran tb when d=0 rise=41 td=20n
    meas tran vcompavg avg v(xvco.vcomp) from=25n to=35n
    let f = 40/(tb - ta)/1e9
    echo f_code19_slope{$slope}_{$kelvin}k = $&f
    echo vcomp_slope{$slope}_{$kelvin}k = $&vcompavg
    destroy all
  end
end
option temp = 27
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0

* tail current at band 19
save v(outp) v(outn) @m.xvco.xcore.xtailon.msky130_fd_pr__nfet_01v8[id] @m.xvco.xcore.xtail2.msky130_fd_pr__nfet_01v8[id]
tran 5p 35n
meas tran ion avg @m.xvco.xcore.xtailon.msky130_fd_pr__nfet_01v8[id] from=25n to=35n
meas tran itwo avg @m.xvco.xcore.xtail2.msky130_fd_pr__nfet_01v8[id] from=25n to=35n
let tail = (ion + itwo)*1e3
echo tail_ma_code4 = $&tail
destroy all

* start-up with the bias current enabled at 1 ns and a 0.3 fC kick
alter @ivco[dc] = 0
alter @ienable[pulse] = [ 0 50u 1n 1n 1n 1 1 ]
alter @ikick[pulse] = [ 0 1u 1n 0.1n 0.1n 0.3n 1 ]
save v(outp) v(outn) v(ibias_vco)
tran 5p 150n
let d = v(outp) - v(outn)
meas tran final max d from=135n to=150n
let level = 0.9*final
meas tran tstart when d=$&level rise=1
let tstart_ns = (tstart - 1n)*1e9
echo startup_ns = $&tstart_ns
.endc

.end
