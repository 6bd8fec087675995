Capacitor bank bench: band steps near 4.0 GHz and compensation gain
.include header.spice
.include cells.spice

* supplies, the divider load on its own rail
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vss vss 0 0

* bias currents as the bias block sources them
Ivco vdd ibias_vco dc 50u
Idiv vddload ibias_div dc 50u

* static codes through 1 k, band 15, tail 4, both compensation segments
Vb0 b0src 0 {vdd}
Vb1 b1src 0 {vdd}
Vb2 b2src 0 {vdd}
Vb3 b3src 0 {vdd}
Vb4 b4src 0 0
Rb0 b0src b0 1k
Rb1 b1src b1 1k
Rb2 b2src b2 1k
Rb3 b3src b3 1k
Rb4 b4src b4 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 {vdd}
Vcc0 cc0src 0 {vdd}
Vcc1 cc1src 0 {vdd}
Rcc0 cc0src cc0 1k
Rcc1 cc1src cc1 1k

* vcomp held fixed at its 27 C level, through the output resistance of comp_bias
Vcomp vcompsrc 0 0.70
Rcomp vcompsrc vcomp 10k
Vctrl vctrlsrc 0 dc 0.9 ac 1
Rctrl vctrlsrc vctrl 1k

* tank leaves, divider input as the load
Xcoil outp outn vss coil
Xcore outp outn t0 t1 t2 ibias_vco vdd vss vco_core
Xbank outp outn b0 b1 b2 b3 b4 vcomp cc0 cc1 vdd vss capbank
Xvaractor outp outn vctrl vdd vss varactor
Xdiv outp outn ip in qp qn ibias_div vddload vss cml_div2
Cip ip vss 10f
Cin in vss 10f
Cqp qp vss 10f
Cqn qn vss 10f

* 60 fC kick that stands in for noise, since the operating point is balanced
Ikick vss outp pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)

.options method=trap
.save v(outp) v(outn)

.control
echo netlist kind: schematic

* step through the bands around 4.0 GHz, MSB change included
foreach code 15 16 17 18 19 20 21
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
  tran 5p 35n
  let d = v(outp) - v(outn)
  meas tran ta when d=0 rise=1 td=20n
  meas tran tb when d=0 rise=41 td=20n
  let f = 40/(tb - ta)/1e9
  echo f_code{$code} = $&f
  destroy all
end

* compensation gain at band 19, vcomp 0.55, 0.70, 0.85 V
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 1.8
foreach vc 0550 0700 0850
  let vcv = $vc/1000
  alter vcomp dc = $&vcv
  tran 5p 35n
  let d = v(outp) - v(outn)
  meas tran ta when d=0 rise=1 td=20n
  meas tran tb when d=0 rise=41 td=20n
  let f = 40/(tb - ta)/1e9
  echo f_code19_vcomp{$vc} = $&f
  destroy all
end
alter vcomp dc = 0.70

* both segments off
alter vcc0 dc = 0
alter vcc1 dc = 0
tran 5p 35n
let d = v(outp) - v(outn)
meas tran ta when d=0 rise=1 td=20n
meas tran tb when d=0 rise=41 td=20n
let f = 40/(tb - ta)/1e9
echo f_code19_compoff = $&f
destroy all
alter vcc0 dc = 1.8
alter vcc1 dc = 1.8

* uncompensated drift, vcomp fixed, -40 and 105 C
foreach kelvin 233 378
  let celsius = $kelvin - 273
  option temp = $&celsius
  tran 5p 35n
  let d = v(outp) - v(outn)
  meas tran ta when d=0 rise=1 td=20n
  meas tran tb when d=0 rise=41 td=20n
  let f = 40/(tb - ta)/1e9
  echo f_code19_fixedvcomp_{$kelvin}k = $&f
  destroy all
end
option temp = 27

* small-signal capacitance of the vctrl node at 1 MHz, oscillator balanced at its operating point
save v(vctrl) i(vctrl)
ac lin 1 1meg 1meg
let cvctrl = -imag(i(vctrl))/(2*3.14159265*1e6)*1e15
echo vctrl_capacitance_ff = $&cvctrl
.endc
.end
