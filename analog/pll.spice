* PLL top level
.subckt pll ref clk2g clk2g_q tap fb up dn vctrl b0 b1 b2 b3 b4 t0 t1 t2 s0 s1 s2 s3 cc0 cc1 en hold vdd vss

* bias and reference
xbias en ibias_cp ibias_vco ibias_div ibias_buf ibias_bufq ibias_comp vref09 vdd vss bias

* detector, pump and filter
xpfd ref fb pfd_up pfd_upb pfd_dn pfd_dnb vdd vss pfd
xcp pfd_up pfd_upb pfd_dn pfd_dnb hold vctrl vref09 ibias_cp vdd vss cp
xlpf vctrl vss lpf

* detector outputs to the logic's lock samples
* The buffer keeps the route to the logic off the pump's switch drive.
xlock pfd_up pfd_upb pfd_dn pfd_dnb up dn vdd vss lockbuf

* oscillator
xvco vp vn vctrl b0 b1 b2 b3 b4 t0 t1 t2 s0 s1 s2 s3 cc0 cc1 ibias_vco ibias_comp vdd vss vco

* dividers and output buffer
xdiv vp vn ip in qp qn ibias_div vdd vss cml_div2
xbuf ip in clk2g clkdiv ibias_buf vdd vss cml2cmos
xdiv16 clkdiv fb vdd vss tspc_div16
xdiv2 fb tap vdd vss tspc_div2

* quadrature buffer
* The Q buffer's divider clock drives a second tspc_div16, whose output is left open, so that both buffers
* carry the same load and the I/Q skew is set by matching alone.
xbufq qp qn clk2g_q clkdiv_q ibias_bufq vdd vss cml2cmos
xdiv16q clkdiv_q fb_q vdd vss tspc_div16
.ends pll
