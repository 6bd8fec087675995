* Loop filter bench
* admittance at vctrl from a 50 ohm AC source, R1, C1 and the MIM C2 read back
.include header.spice
.include cells.spice

vin src 0 dc 0.9 ac 1
rs src vctrl 50
vm vctrl vf 0
xlpf vf 0 lpf

.control
echo "bench = lpf, netlist = transistor"
ac dec 10 1k 1g
let y = vm#branch/v(vctrl)
let yi = imag(y)
let yr = real(y)
meas ac yl find yi at=10k
meas ac gh find yr at=300meg
meas ac bh find yi at=300meg
let ctot = 1e12*yl/(2*pi*1e4)
let r1 = 1e-3/gh
let c2mim = 1e12*bh/(2*pi*3e8)
let c1 = ctot-c2mim
* C2 total adds the measured pump output (cp bench, 0.9 V) and 0.15 pF assumed for varactor and wiring
let c2tot = c2mim + 0.082 + 0.15
let fz = 1e-6/(2*pi*r1*1e3*c1*1e-12)
let fp = 1e-6/(2*pi*r1*1e3*(c1*c2tot/(c1+c2tot))*1e-12)
echo "r1_kohm = $&r1"
echo "c1_pF = $&c1"
echo "c2_mim_pF = $&c2mim"
echo "c2_total_pF = $&c2tot"
echo "zero_MHz = $&fz"
echo "pole_MHz = $&fp"
.endc
.end
