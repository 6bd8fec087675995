* Transient that aborts once a source contradicts itself
* From 0.5 ns the source must be 0 V when its own node is above 0.5 V and 1 V otherwise, so no time
* step converges and ngspice stops with "Timestep too small".
vt t 0 pwl 0 0 0.5n 0 0.6n 1
b1 b 0 v = (v(t) > 0.5 && v(b) > 0.5) ? 0 : 1
r1 b 0 1k
.tran 10p 2n
.control
run
meas tran settled find v(b) at=1.9n
.endc
.end
