* Operating point that runs out of Newton iterations and recovers by source stepping
* The square-root load makes Newton's method cycle from the zero start, so the first solve of the
* transient's operating point fails, gmin stepping fails, and source stepping finds v(a) = 1 - 1e-6 V.
* The stale "Too many iterations without convergence" is printed at the pause, and the run then ends
* normally with the right value.
vt t 0 dc 1
b1 a 0 i = sgn(v(a)-v(t))*sqrt(abs(v(a)-v(t)))
r1 a 0 1k
c1 a 0 1p
.tran 10p 1n
.control
stop when time > 0.5n
run
delete all
resume
meas tran settled find v(a) at=0.9n
.endc
.end
