# Design notes

Each entry is a design failure met while building the first-cut loop, with its cause and its fix. Figures name
the run that made them and come from schematic simulation unless stated otherwise.

## Bias

**Standard PMOS mirrors could not turn on at 1.71 V.** The pfet_01v8 at L = 2 µm has a threshold near 1.0 V,
which left too little headroom at the ss_hot supply. The mirrors and the OTA load use pfet_01v8_lvt instead.

**vref09 sat 2 to 4 mV below vdd / 2.** The enable switch at the top of the ladder added resistance to the upper
half. The switch was widened to 10 µm and the top resistor shortened by the same resistance, which brings vref09
within 0.1 mV of vdd / 2 at the three corners (block bench benches/blocks/bias.sp).

## Compensation bias

**OTA tails in triode.** A pfet_01v8 mirror of W = 1 µm and L = 2 µm needed 1.22 V of source-gate voltage, so
the OTA tails left saturation and the offsets reached 25 mV. The mirror units are now W = 4 µm, L = 1 µm, with an
LVT input pair.

**OTA offset from low gain.** The five-transistor OTA showed 7 to 10 mV of offset from its low gain and unequal
drain voltages. A 10 µA tail, an LVT pair at L = 2 µm and W = 8 µm, L = 4 µm loads bring it to 1 to 4 mV.

**Slope code not monotonic at ss and -40 °C.** Code 7 read higher than code 8 because the standard-threshold
transmission gates of the slope ladder barely conducted near 1 V with a 1.71 V supply. The gates are LVT devices
now.

**Code 0 drifted with the bias current.** ibias_comp from the constant-gm core rises 44 % over -40 to 105 °C,
which added 27 mV of drift to the code-0 overdrive. The fixed part of the gain ladder was retuned from 270 kΩ to
420 kΩ to cancel it. A change of the bias block's temperature coefficient needs this value retuned.

**comp_bias cost a third of every oscillator run.** Every oscillator deck simulates the whole block, and its 66
MOSFETs were about a third of the roughly 212 in a deck without clock buffers. A redesign with 29 MOSFETs, the same
ports and the same function, was built and measured (commit 75120b7) and first held back. It met every row of a
whole sign-off (run ci8) but one: ngspice draws each instance's mismatch in netlist order, so the smaller block gave
every device after it, the divider and both clock buffers among them, other draws, and on the fourth mismatch
sample the I/Q skew read 3.15 ps against the goal of ±2 ps (section Quadrature output). No wire joins comp_bias to
the I/Q path, so the redesign is now in the tree, judged on its own figures (end of this section). Its bias input,
sensor, amplifier and two followers (12 MOSFETs) are the old block's, and the other parts were cut as below.

| Part | Before | After | MOSFETs |
|---|---|---|---|
| Slope ladder | an LVT transmission gate for each bit and side, and four code inverters | one LVT PMOS for each bit and side, gated by s<n> directly, in its own well tied to its upper node | 24 to 8 |
| Reference | the threshold replica at 1.25 µA behind a five-transistor buffer with a 10 µA tail | the replica at 10 µA (eight units) drives the ladder directly | 7 to 2 |
| Sinks | L = 2 µm mirrors, the output one behind a 1 MΩ filter with a MOS capacitor and a start-up bypass | 24 + 1 units of one 38 kΩ res_high_po resistor | 3 to 0 |
| Gate filter | two MOS inversion capacitors | MIM capacitors of 1.6 and 10 pF | 2 to 0 |
| Start-up | detector, timer, three inverters, six bypass switches, and a tail source with its switch | the timer node fast with its discharge and reset, a bias detector, one inverter, two bypass switches and one boost device | 18 to 7 |

The ladder sits at 0.5 to 1.0 V over the corners. With each well tied to its switch's upper node, a W = 16 µm
switch has 2 to 3.5 kΩ against the 93 kΩ of bit 0. With the well on vdd it has about 40 kΩ at 0.7 V at ss and
-40 °C. At 10 µA the replica sits at about 4 kΩ, so the ladder's current moves ref by about 1 mV over the codes,
against 2 to 2.7 mV at the old buffer's output. Without the buffer's offset, vcomp sits 2.4 to 2.7 mV higher at
code 0 and 0.3 to 1.9 mV higher at code 15. Both sinks are made of the same resistor unit, so the replica and the
output follower keep one current density at every vcomp. The old mirror sink ran at 426 µA at tt and 27 °C (72 W =
4 µm units on a diode of W = 1 µm units), and the resistors are sized to 422 µA there. They carry more current cold
and less hot than the mirror (455 and 386 µA at code 0 and -40 and 105 °C, against 379 and 464 µA). They add only
their own thermal noise, where the mirror passed the bias block's noise. The start-up timer is the node fast, which
a PMOS holds at vdd while the bias is off (biason low) and one mirror unit discharges once the bias current
appears. Above about 0.65 V it adds amplifier tail, and until it falls to about 0.5 V, fastb holds the two bypass
switches on.

The MIM area grows from 3,160 to 10,030 µm², because 13.2 pF of MOS capacitors (1,600 µm² of gate) became MIM and
the timer capacitor went from 0.5 to 3.7 pF. The res_high_po lines at W = 0.35 µm grow from 7.95 to 13.9 mm,
mostly for the 4 and 2 MΩ pull-ups of the start-up logic. The supply current with en low rises from 2.3 to 3.3 µA
(bias block and comp_bias together).

The figures before and after are schematic figures. Before are the README's figures of the sign-off run ci7 (with
comp_bias held in the staircases, which agreed with the whole block within 0.016 MHz) and, where no figure was
recorded, runs of the old netlist (blocks_before_CORNER, ref_before_N, startup_before_CORNER). After come from
trim_CORNER, vco_CORNER, blocks_after_CORNER, ref_after_N and startup_after_CORNER. The run folders are under
/work/runs/compbias.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| MOSFETs | 66 | 29 | | | | |
| reference_cpu_s, one 56 ns oscillator deck | 18.80 | 14.73 to 15.52 | | | | |
| trim_code, trim_failed | 6, 0 | 6, 0 | 7, 0 | 7, 0 | 5, 0 | 5, 0 |
| mhz_per_slope_code | 7.390 | 7.317 | 8.189 | 7.904 | 6.327 | 6.285 |
| drift_code0_mhz | -43.62 | -43.44 | -57.87 | -56.45 | -33.44 | -34.10 |
| drift_mhz | 2.67 | 2.41 | 6.48 | 5.25 | 4.74 | 4.92 |
| settle_error_mhz | 0.236 | 0.237 | 0.359 | 0.322 | 0.156 | 0.155 |
| drift_uncomp_mhz | 43.62 | 43.48 | 57.87 | 57.39 | 33.44 | 33.41 |
| vcomp noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz (nV/√Hz) | 341, 35.1, 4.35, 2.35 | 175, 14.6, 2.31, 1.57 | | | | |
| vcomp_gain_mhz_per_mv | -0.48 | -0.476 | | | | |
| comp_jitter_ps | 0.0893 | 0.0462 | | | | |
| vcomp, code 0, 27 °C (V) | 0.6713 | 0.6736 | 0.6830 | 0.6856 | 0.6622 | 0.6642 |
| code 0 to 15 step at -40 °C (mV) | 114.5 | 112.1 | 148.8 | 139.9 | 61.5 | 60.0 |
| step settling to 2 mV (µs) | 81.8 | 84.8 | 93.9 | 103.9 | 61.5 | 57.1 |
| rout_kohm | 0.112 | 0.106 | 0.134 | 0.146 | 0.095 | 0.077 |
| power at 27 °C (µW) | 852 | 844 | 724 | 737 | 1058 | 999 |

The code step at ss_hot lost 6 % at -40 °C. There vcomp reads 0.86 V at code 15, drive sits within 0.11 V of the
1.71 V supply, and the amplifier's offset grows with drive. The resistor sink carries more current cold than the
mirror did, which raises the follower's VGS and drive by 11 mV, and code 15 reads 5.7 mV lower. The trim
absorbs it (7.90 MHz a code against 8.19).

The planted fault tests/faults/comp_sign.patch applied to that netlist with its hunks moved, and the trim bench at
tt on the patched copy read -7.29 MHz a code and trim_failed 1 (fault_trim_tt); run ci8 caught it on slope_step_tt.

The start-up transient feeds comp_bias from the bias block, with the supply ramped from 0 to vdd in 1 µs, en tied
to the supply, slope code 8 and the capbank's compensation gates on vcomp with the tank held at 0.9 V. It reads
vcomp against its operating point. After 6 µs vcomp is -3.07, -7.70 and -1.52 mV off at tt, ss_hot and ff_cold
before and -0.26, -1.48 and +0.88 mV after (startup_before_CORNER, startup_after_CORNER). It stays within 1 mV from
4.9, 16.1 and 4.2 µs after, against never in 20 µs, never in 20 µs and 13.7 µs before, because the old bypass ended
while the gate was still 2 to 9 mV short of drive's final value. At ss_hot it is within 2 mV from 5.4 µs. With en
dropped for 1.5 µs, vcomp is within 1 mV 4.0 µs after en returns, against 3.6 µs before (en_before_tt,
en_after_tt).

Five failures were met on the way.

- **A boost device in triode.** Single tail devices of W/L 0.1 and 0.7 gated by the timer sat in triode at 40 to
  70 mV of tail and added only a few µA, so the bypass ended with drive 40 mV short at tt. At W/L 16 the pair sets
  the tail current.
- **Switches gated by a rising timer.** PMOS bypass switches gated by an RC timer released gradually while drive
  was still moving, and the gate ended 12 mV low at tt. They are gated by fastb, which stays at 0 V until it
  switches.
- **A timer cleared through 4 MΩ.** The first falling timer was cleared only through its 4 MΩ pull-up (13 µs),
  so after a 1.5 µs drop of en it ran no bypass, and vcomp was still 10 mV high 4.5 µs after en returned. The PMOS
  driven by biason now clears it within the drop.
- **A sink without its filter.** Dropping the sink mirror's gate filter, to save its bypass, raised vcomp's noise
  at 1 MHz from 4.3 to 28.6 nV/√Hz. The resistor sinks replace the mirrors.
- **A sink sized to its comment.** The resistor sinks were first sized to the 360 µA that the old netlist named,
  and the output resistance rose to 0.122 kΩ. They are now sized to the old mirror's measured current.

**The block in the tree.** The 29-MOSFET block came in with two changes to the netlist of 75120b7. Every multi-unit
device passes mult equal to m, the 24-unit resistor sink xrsink included, because the kit divides res_high_po's
mismatch by the root of w·l·mult as it does a MOSFET's. The ten PMOS switches whose wells are tied to their own
nodes (eight slope switches and the two bypass switches) load those nodes with the n-well junction to the
substrate, which the kit's MOSFET model leaves out. The kit models that junction as
sky130_fd_pr__model__parasitic__diode_ps2nw, which the header's combined models do not hold, so each well is a
capacitor and a current source. A run of that model alone gives 0.090 fF/µm² and 0.576 fF/µm at 0 V and tt (at
most 0.078 and 0.529 at 0.5 V over the corners), and 0.046 pA/µm² and 0.112 pA/µm at 105 °C. A slope switch's well
(16.36 × 1.85 µm, with its tap) then carries 24 fF and 5.5 pA, and a bypass switch's well (2.36 × 1.85 µm) 5.2 fF
and 1.1 pA. They move vcomp by 1 µV in the block bench. The start-up error 6 µs after the ramp at tt goes from
-0.26 to -0.07 mV, because the bypass switches' wells now share their charge with drive and filter1.

The figures below compare the README's run ci11 with this block on the same tree (the capbank extracted, mismatch
off unless stated). The run folders are under /work/wt/compbias/build, outside the project: sim_vco_CORNER,
sim_trim_tt, sim_vco_tt_samples, blocks_before_CORNER and blocks/comp_bias/CORNER.

| Figure | tt ci11 | tt now | ss_hot ci11 | ss_hot now | ff_cold ci11 | ff_cold now |
|---|---|---|---|---|---|---|
| coverage_low (GHz) | 3.657 | 3.656 | 3.534 | 3.533 | 3.738 | 3.737 |
| coverage_high (GHz) | 4.345 | 4.344 | 4.31 | 4.309 | 4.358 | 4.358 |
| band_step (MHz) | 18.68 | 18.67 | 22.93 | 22.89 | 15.89 | 15.83 |
| tune_up, tune_down (MHz) | 67.21, 67.49 | 67.17, 67.44 | 64.04, 68.44 | 63.99, 68.38 | 68.9, 65.24 | 68.88, 65.21 |
| drift (MHz) | 2.668 | 2.404 | 6.482 | 5.250 | 4.733 | 4.926 |
| drift_uncompensated (MHz) | 43.62 | 43.48 | 57.87 | 57.39 | 33.44 | 33.41 |
| settle_error (MHz) | 0.2362 | 0.2373 | 0.3579 | 0.3220 | 0.1565 | 0.1552 |
| trim_code, trim_acts | 6, 0 | 6, 0 | 7, 0 | 7, 0 | 5, 0 | 5, 0 |
| slope_step (MHz a code) | 7.39 | 7.318 | 8.189 | 7.904 | 6.327 | 6.285 |
| iq_skew (ps) | 0.0005 | -0.0007 | 0.0030 | 0.0042 | 0.0099 | -0.0072 |
| comp_jitter (ps, trim bench) | 0.0893 | 0.0462 | | | | |
| vcomp noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz (nV/√Hz) | 341, 35, 4.3, 2.3 | 175, 14.6, 2.31, 1.57 | | | | |
| vcomp_gain_mhz_per_mv | -0.48 | -0.476 | | | | |

The trim bench at tt read slope_step_tt 7.318 MHz a code (7.39 in ci11) in 3.6 CPU-minutes. The comp_sign fault,
applied to a copy of the tree, took it to -7.29 MHz a code with trim_failed 1. The vco bench took 15.5, 13.0 and
14.5 CPU-minutes at tt, ss_hot and ff_cold (9.5, 6.3 and 7.2 minutes), 43.1 in all against 43.5 in ci11 on
another machine, and 5.8 to 6.4 CPU-minutes a mismatch sample, 36.0 for the six against 37.4. Those runs shared
the machine with other benches. Run one after the other on the same machine, the vco bench at tt took 15.8
CPU-minutes (7.3 minutes) with the 66-MOSFET block, whose figures equal ci11's to every printed digit, and 12.8
(6.4 minutes) with this one (sim_vco_tt_again), 19 % less. One 56 ns oscillator deck at tt
(the reference run of that time, since replaced by the frozen yardstick) took 17.4 to 20.8 CPU-seconds with this block and 21.0 to 23.0 with the 66-MOSFET one,
three runs of each taken in turn.

The six mismatch samples at tt read as below (seeds 1 to 6, as in the sign-off).

| Sample | iq_skew_ps | drift_mhz | band_step_max_mhz | trim_code |
|---|---|---|---|---|
| 1 | 0.424 | 0.931 | 18.59 | 6 |
| 2 | -1.261 | 3.309 | 18.63 | 6 |
| 3 | 0.999 | 1.489 | 18.78 | 6 |
| 4 | 2.751 | 2.143 | 18.73 | 5 |
| 5 | -0.674 | 0.895 | 18.77 | 5 |
| 6 | 2.094 | 0.786 | 18.72 | 6 |

drift_mismatch (20 MHz) and band_step_mismatch (35 MHz) pass, and iq_skew_mismatch misses on samples 4 and 6.
With comp_bias's own mismatch switched off (`.param MC_MM_SWITCH=0` inside the subcircuit, which leaves every
later draw in place), the quadrature runs of those samples read 2.751 and 2.100 ps, so the misses are the I/Q
path's own draws and not this block. At the path's spread of 1.41 ps a die lies outside ±2 ps about once in six,
six samples all pass 36 % of the time, and two or more of six miss 24 % of the time.

The start-up transient of the block bench (benches/blocks/comp_bias.sp) ramps the supply from 0 to vdd in 1 µs,
with en and s3 rising with it (slope code 8), and then drops en for 1.5 µs from 2 µs with the supply steady.
vcomp is read against its operating point over 20 µs. The same bench was run on the 66-MOSFET block (before).

| Figure | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now |
|---|---|---|---|---|---|---|
| error 6 µs after the ramp (mV) | -3.13 | -0.07 | -7.79 | -1.11 | -1.54 | +1.11 |
| error at 20 µs (mV) | -1.61 | -0.02 | -4.42 | -0.64 | -0.71 | +0.48 |
| within 2 mV from (µs) | 15.5 | 4.7 | over 20 | 5.3 | 4.2 | 4.1 |
| within 1 mV from (µs) | over 20 | 4.8 | over 20 | 7.8 | 14.0 | 8.0 |
| within 1 mV after en returns (µs) | 3.6 | 4.0 | 4.5 | 10.1 | 2.8 | 7.1 |

After an en drop the block is slower than the old one at ss_hot and ff_cold, because vcomp is still 1 to 1.3 mV off
when the bypass ends and then follows the filter's 20 µs time constant. At ss_hot the amplifier boost ends only
about 1 µs before the bypass, and drive is still 1.2 mV low. At ff_cold the bypass switches' charge, as fastb
rises, lifts the gate 1.3 mV above drive. Both are under 0.7 MHz at the tank's -0.48 MHz/mV, which the loop
follows on vctrl, so they were left as they are.

Two failures were met on the way, both in the bench.

- **Vectors lost across a transient.** A pulse vector defined before the first start-up transient was gone after
  it (`no such vector`), because the transient opens a new plot. Each run's vectors are now defined just before
  the run.
- **A settling time that was never reached.** On the 66-MOSFET block vcomp is not within 1 mV by 20 µs at tt, and
  a `meas ... when` with no crossing is an ngspice error that failed the bench. The bench now reads the error at
  the end first and prints -1 when it is outside the bound.

## Oscillator

**Tail in triode at 2.4 mA of 4 mA.** The first tail mirror ran at a high overdrive (0.85 V on the diode), and the
small NMOS pair needed a large gate-source voltage. The pair is now LVT with W = 200 µm, and the mirror is
W = 8 µm, L = 0.5 µm at 25 µA a finger, so the tail node sits near 0.33 V.

**The tank did not start in simulation.** The operating point of a balanced oscillator is its unstable
equilibrium, and starting from an initial condition while the tail gates (about 7 pF) were still charging left the
tail off. Every bench computes the operating point and then kicks the tank with an initial differential voltage.

**The drift sign depended on the bias current.** With an ideal, constant tail reference the tank ran 86 MHz faster
at 105 °C than at -40 °C, because its swing falls as the coil loses Q and the pairs' nonlinear capacitance makes
the frequency fall with swing (about -430 MHz per volt of swing). The real bias block's current rises about
0.3 %/K, close to the coil's +0.4 %/K loss, which holds the swing nearly flat. With it, band 19 at slope code 0
fell 18 MHz from -40 to 105 °C, and the compensation sign of the specification (capacitance removed when hot)
applied. Oscillator benches must use the bias block, never an ideal reference.

**The first loop's code-0 drift had the wrong sign.** Its vco bench read the tank at code 0 running 3 to 10 MHz
faster hot than cold, so the trim clamped at code 0. That reading was taken before the oscillator had settled (see
below); settled, the drift at code 0 is negative, the sign that the slope codes correct.

**The control node carries 1.1 pF, not 0.15 pF.** The varactor's channel is seen from vctrl at loop frequencies,
because its gates are AC-grounded through their bias resistors. The spur bench measures 1.12 pF on vctrl at tt
(pump and varactor). With the plan's C1 of 12 pF the phase margin would fall to about 52 °. C1 is now 20 pF and
the MIM part of C2 is 0.1 pF, which gives 1.93 MHz and 57 ° by hand calculation (Kvco 150 MHz/V, Icp 100 µA).

**The bias chain's noise rode on the tail current.** The noise budget's impulse-sensitivity estimate put the
free-running oscillator at -83.5 dBc/Hz at 1 MHz at tt, and the PLL's jitter at 3.2 ps against 1.5 ps, 94 % of it
from the oscillator. The constant-gm core and the 50 µA mirror reached the 4 mA tail about 80 times over, with 2.2
nA/√Hz at 1 MHz, and the tail moves the tank by -40 kHz/µA (a run with ±100 µA added to the tail agreed with the
impulse sensitivity function). The boost mirror's gate is now fed through a 2.8 MΩ and 37 pF low-pass (1.5 kHz) with
a start-up bypass timer, and the bus diode runs at 800 µA, which halves its own flicker on the bus. The tail noise is
now 0.64, 0.26 and 0.14 nA/√Hz at 100 kHz, 1 MHz and 10 MHz (from 4.5, 2.2 and 0.81), L(1 MHz) is -102.0 dBc/Hz, and
settle_error is unchanged at 0.24 MHz at tt, for 0.7 mW more. A transient of the tail chain from bias enable, with the
tank held, settles the tail within 0.1 % by 1.6, 2.6 and 1.3 µs at tt, ss_hot and ff_cold, and the timer ends at 2.7
to 3.1 µs with no step after it, inside the logic's 6 µs wait. The remaining noise is the bus diode's and the tail
devices' own; reaching -110 dBc/Hz needs about six times their gate area.

## Loop

**The detector woke up with dn asserted.** The loop bench starts from the operating point, where the feedback
divider may hold FB high. A flip-flop of six NAND gates with its clock high settled with Q set, so the pump sank
100 µA until the first reference edge and pulled vctrl down 0.43 V before the run had begun. The bench now reads
FB's level at the start and sets the detector's initial conditions to the cleared state that matches it.

**A slowly settling oscillator showed up as static phase offset.** In the first whole-loop run at tt (64 reference
cycles) the loop converged to -376 ps, outside the 160 ps lock window, while vctrl was still falling 0.18 mV/ns.
The oscillator's frequency was still rising 1 MHz every 10 ns through the compensation gates' 190 ns bias time
constant and the tank's common mode, and the loop needed about 3.8 µA of average pump current to track it, which
is 304 ps of offset. The cure is in the oscillator, whose slow nodes were made fast (below).

**The lock window cut off an early feedback edge.** A window of the last 20 periods that starts on a reference
edge missed the FB edge 27 ps before it, so a loop with a worst offset of 33 ps counted 19 FB edges against 20 REF
edges (loop bench at tt). The window now holds the last 20 whole reference cycles and reaches half a period either
side of them (tests/test_measure.py covers the case).

**The first clean-clone sign-off timed out.** The vco bench ran more than 30 minutes a corner with every core busy,
so signoff stopped it and six vco rows gave no value. Its points are now read 10 to 16 ns after the kick (16 ns
runs), and the bench is allowed 60 minutes. It then took 23 to 26 minutes a corner, and the whole sign-off 35
minutes on 8 cores.

**The loop's final offset sat 25 to 40 ps below the spur bench's.** The locked transistor loop ended its step at
-30.0, -35.2 and -25.0 ps at tt, ss_hot and ff_cold (clean-clone run of fe84fda), where the spur bench reads +2.9,
+4.4 and -0.2 ps. `make ripple` reruns the spur bench's deck with the locked loop's own tank waveform driven onto
the varactor, phase-locked to FB, which gives vctrl the loop's 8 GHz ripple (24.3 against 24.5 mV at tt), and with
the loop's own FB edge. Three parts were found:

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| Step tail: C1 still settling 64 cycles after the step | -17.0 ps | -15.2 ps | -17.0 ps |
| tspc_div16's slow FB edge at the detector | -13.1 ps | -18.2 ps | -9.6 ps |
| The varactors' 8 GHz ripple at the pump's switches | -4.7 ps | -3.4 ps | -6.2 ps |

FB rose in 159 ps (10 to 90 %) against REF's 40 ps, and the detector's clock inputs are the middle devices of
three-high stacks, so they switch well above vdd / 2 and the loop settled with FB's vdd / 2 crossing early, with
no charge imbalance behind it. tspc_div16 now drives FB through two more inverters (4/2 and 12/6 µm), a 42 ps
edge, for 30 to 60 ps more delay and 0.02 mW. The tail is the charge that still flows from C1 through R1 at the end
of the run (vctrl 6 mV below C1 at tt); the model's own step shows it too. The loop bench prints it
(`step_tail_ps`, from vctrl less C1 over the last four cycles at the fitted Icp·R1) and its final offset less the
tail (`static_offset_ps`). The ripple acts at the steering switches: their drains are joined to vctrl while a switch
conducts and are left at vctrl's instantaneous value when it opens, at the same phase of the 8 GHz ripple every
cycle. Three cures of the ripple were tried. A 500 Ω resistor between the switches and vctrl cut its effect from
-9.3 to -2.3 ps in the diagnostic, but the loop did not move (-31.6 and -35.7 ps at tt and ss_hot) and the up
current lost 6 % at 1.45 V and ss_hot, so it was reverted. A low-pass ahead of the replica buffer and the servo's
sense gained 0.4 ps and raised the diagnostic's spur from -102 to -89 dBc. A resistor between vctrl and the
varactors' channels left the pump on about 0.2 pF, and the offset went to +18.6 ps with a -67.8 dBc spur. With the
FB buffer and the quadrature buffer in, the loop bench ends at -11.2, -7.3 and -17.9 ps (loop bench runs of
e2ba339 at tt, ss_hot and ff_cold, transistor, capbank extracted, and the same in the sign-off run of 03c8212), and
less the tail at +4.8, +6.6 and -1.8 ps, within 2.3 ps of the spur bench's +3.0, +4.4 and +0.1 ps in that run. The
final offset itself stays 11.7 to 18.0 ps from the spur bench's, outside the
aim of 10 ps, because reading the tail out would take about 1.2 µs more of the transistor loop (pending item
pump_offset_fast_hot). The loop's 125 MHz sidebands (-71.9, -74.3 and -68.4 dBc) follow the tail's charge, which
vctrl's 125 MHz content predicts to 1.5 dB, not the ripple.

**Loop values for 60°, a first attempt that is not merged.** With C1/C2 at 16.4 the continuous-time margin cannot
pass 63°, and the model's least margin is 54.3, 51.9 and 56.0° at tt, ss_hot and ff_cold. The first attempt doubled
the pump to 200 µA each way and halved R1 to 14.5 kΩ (two of the 29 kΩ units in parallel, so R1 still tracks the
bias block's V-to-I resistor), with C1 at 40 pF (two 100 × 100 µm MIMs), so that Icp·R1 and the zero stay where they
are and C1/C2 roughly doubles. The source, sink and replica units, the steering switches and their idle twins, the
switch drivers (whose gate edges would otherwise slow from 50 to 140 ps to 75 to 225 ps) and the replica node's
capacitor (for the servo's crossover) all doubled. On its own branch it gave:

| Figure | Before | 200 µA, 14.5 kΩ, 40 pF | Run |
|---|---|---|---|
| linear loop, margin and bandwidth at Kvco 110 and 200 MHz/V | 59.4° at 1.46 MHz, 51.7° at 2.44 MHz | 67.4° at 1.54 MHz, 62.7° at 2.69 MHz | pllbench.linear.Loop, 0.85 ns delay |
| model bench at ss_hot: pm_min_deg, bandwidth, lock time | 51.9°, 2.09 to 2.14 MHz, 61.6 µs | 62.9°, 2.33 to 2.37 MHz, 61.3 µs | model bench, schematic |
| pump current up and down at 0.9 V, tt | 100.9 and 100.9 µA | 201.8 and 201.9 µA | cp block bench |
| servo's least phase and gain margins | 82°, 23.8 dB | 74.5°, 21.5 dB | cp block bench, loop broken at Xmn1 |
| ref_spur at tt | -101.5 dBc | -91.5 dBc | spur bench, schematic |
| hold settling to 10 mV from 0.35 V, tt and ss_hot | 1.8 and 2.3 µs | 2.6 and 3.6 µs | cp block bench |
| step_error_pct at ss_hot | 19.25 % | 28.60 % | loop bench, schematic |
| step_error_pct at ss, 1.89 V, 105 °C, passives high | 21.97 % | 32.28 % | loop bench, schematic, outside CI |
| step_error_pct at ff, 1.71 V, 105 °C, passives low | not run | 39.86 % | loop bench, schematic, outside CI |

The margin is met, but the transistor loop no longer agrees with the model: at ss_hot the model rises in 6.9 ns
against 9.7 ns and peaks at 71.7 against 63.8 mV, and step_agreement, a met row of the specification, would fail.
The model's pump gives its fitted charge at once, while the transistor pump's first pulses after the step deliver
less into a moving vctrl (pending item model_pump_charge), and twice the current doubles that error. The values stay
on their own branch until the model's pump agrees, and phase_margin_60 stays on the pending list after this first
recorded attempt. Both crossings locked (1 and 1) with 22.4 and 26.0 mW.

## Oscillator settling

**Slow compensation gates.** Gate bias resistors of 95 kΩ and a 38 kΩ comp_bias output gave a 190 ns recovery
from the start-up transient, and the gates' rectified charge pumped vcomp by 36 mV. The gate resistors are now
1.7 kΩ, the segment select switches are 10 µm wide, and comp_bias drives vcomp through an NMOS follower inside its
loop (about 0.5 kΩ).

**Tail gate bus.** With the gate resistors cut, the tail mirror's gate bus (about 6 pF on a 50 µA diode) became
the slow node, since the tail's start-up step reaches it through Cgd and it recovers in about 12 ns. The bus has
its own 400 µA diode now.

**Tank common mode.** The tank ran at 1.02 V while the benches' start-up condition held it at 0.9 V, so every
MIM-coupled bias node started with a step. The PMOS pair was cut from 32 to 18 fingers, with a 0.2 pF MIM a side in
place of its capacitance, which puts the common mode at 0.905 V at tt. The benches now kick the tank about its own
common mode, read from the operating point, so that no corner starts with a step.

**The oscillator was read before it had settled.** Run for 110 ns at tt (band 19, slope code 0), the oscillator
read 31.0 MHz more over 100 to 110 ns than over 10 to 16 ns at -40 °C and 8.2 MHz more at 105 °C, so the first
loop's vco rows, trim and presets were early readings, and its code-0 drift of +10 MHz was really -12.8 MHz. Two
causes were found by probing the bias nodes. The tank's common mode rises about 40 mV as it starts, and the six
compensation MIMs push that charge into vcomp, where the NMOS follower turned off and only its 60 µA sink removed
it, so vcomp stood 34 mV high for about 50 ns. The 2 mA tail unit's gate, behind a 300 Ω pass switch, also sat 16 mV
above the bus for about 5 ns, which dipped the tail current from 1.9 to 1.5 mA. comp_bias now drives vcomp from a
360 µA follower that stays on through the step, and the pass switches are 30 Ω. With vcomp forced by an ideal
source, tt at -40 °C is still 6.7 MHz low at 12 to 16 ns, because the common-mode step also moves the varactor
gates (about 10 ns through the unbypassed ladder), the bank nodes (about 5 ns through 75 kΩ) and the compensation
gates (3.4 ns). Lowering any of those resistors cost 2 to 9 % of amplitude for a few ns, so none was changed. A
fresh start is within 0.5 MHz of its 100 to 110 ns reading from a 44 to 50 ns window at every corner and both
temperature ends (worst ss_hot at -40 °C, 0.47 MHz low), not from the 8 ns that the plan hoped for.

**Readings from staircases.** Fresh starts of 56 ns for every point would have tripled the oscillator benches'
time. A running oscillator can be stepped to its next point instead, if each step is given the time that its
bias nodes need. A step from band 15 to 16, which switches half the bank, read 244 MHz off 6 to 10 ns later (bank
nodes recharging through 75 kΩ), a 7-unit step 1.9 MHz, a 1-unit step 0.06 to 0.3 MHz, and a band-and-0.55 V step
0.5 MHz after 16 ns. The benches now start afresh for 56 ns, then stay 16 ns after a step of up to 3 units, 28 ns
up to 7, 40 ns up to 15, and 24 or 32 ns after a control step over 0.1 or 0.3 V. A switch of half the bank, a
control step over 0.6 V, or a change of temperature, slope code or capsel starts afresh. The vco bench's
settle_error_mhz checks both a fresh start and a stepped reading against 100 to 110 ns.

**vcomp carried the compensation loop's noise.** comp_bias's loop passed its MΩ network's, its 5 µA amplifier's
and the bias block's noise out to a few MHz: 183 nV/√Hz at 1 MHz, which at -0.50 MHz/mV is 2.6 ps of jitter on its
own. The loop now closes on a replica of the output follower, and the output follower's gate is fed through two RC
sections (1 MΩ with 1.6 pF, then 1 MΩ with 10 pF) outside the loop. vcomp's noise is 341, 35, 4.4 and 2.3 nV/√Hz at
10 kHz, 100 kHz, 1 MHz and 10 MHz at tt, and the path's estimate 0.09 ps (trim bench). The gain into the tank is
unchanged.

**The filtered gate took 136 µs to power up.** A start-up timer, started when the bias current appears, now shorts
the filter for about 4 µs, and vcomp is within 1 mV 3.7 to 5.2 µs after the supply. The sequencer's wait before
the band search was raised from 2 to 6 µs for it, which moves the lock budget from 58 to 62 µs. A flipped voltage
follower was tried first for the output and dropped, because its internal node slewed slowly and vcomp rose 43 mV
at start-up instead of 24 mV.

**The trim could not act.** The code-0 resistor of 420 kΩ already gave about 4.5 codes of compensation, so on
settled readings the trim landed at code 1 or 2 and the residual drift had no room on one side. At 20 kΩ code 0
keeps almost none of the sensor's slope and the trim lands at codes 5 to 7 (trim bench at tt, ss_hot and ff_cold).

**The benches' 5 ps step reads the tank about 6 MHz low.** The same staircase (bands 11 to 15 at 0.35 to 1.45 V,
scripts/buffer_standin.py) read 4.6 MHz higher at a 2.5 ps largest step than at the benches' 5 ps, at tt, ss_hot
and ff_cold alike. That is the trapezoidal rule's frequency warping, about (ωh)²/12 of the frequency: 6.1 MHz at
5 ps and 1.5 MHz at 2.5 ps at 4.19 GHz, so the tank itself runs about 6 MHz (0.15 %) above every oscillator figure.
Every bench reads the tank at the same step, the transistor loop included, and the model is fitted to those
readings, so the loop's figures and the model agree among themselves; coverage_low and coverage_high keep over
240 MHz of margin, and the tuning reach and band steps scale by 0.15 %. No step was changed.

**The clock buffers cost a fifth of every oscillator run.** The quadrature buffer doubled the CMOS clock stages on
cml_div2's outputs, and their 55 ps edges force short time points. Where a bench reads the tank alone (the
oscillator staircases and single runs of the vco, model, trim, spur, loop and noise benches), each buffer is now
its input's stand-in: 62 fF on each of cml_div2's four outputs and the buffer's mirror diode on its bias line
(decks.BUFFER_INPUT_FF). At a 2.5 ps step the stand-in reads within +0.013, -0.020 and +0.041 MHz of both real
buffers at tt, ss_hot and ff_cold (scripts/buffer_standin.py, five points each). At the benches' 5 ps it reads
within 0.016 MHz at tt and 0.026 MHz at ss_hot, but 0.14 to 0.52 MHz low at ff_cold: there the buffers' edges move
the step sequence, which shifts the warping above by that much, so at 5 ps the real buffers' readings carry that
much step noise at ff_cold. The first stand-in, capacitors alone with the bias lines left open, read the same at
ff_cold, and so did the buffer's amplifier stage with its loads, which ruled out the load's shape. Eight copies of
one tt staircase run side by side took 82 to 88 CPU-seconds with the buffers and 64 to 70 with the stand-in. The
quadrature and loop benches, the noise bench's edge, ISF and delay decks, and the model's delay deck keep both
buffers.

**The pump's bias line in the oscillator decks.** The oscillator decks have no pump, so the bias block's pump
output ends in a small diode (W/L = 4/1 µm) where the pump's own input is a 45/6 µm diode with its mirrors' gates.
The same staircase with that line ended in the diode, in a copy of the pump's input diode, and in the whole pump
with its output held at vdd / 2 and both switches off read the same to 0.1 kHz at every point, at tt and ss_hot
(scripts/pump_bias_standin.py, runs pump_bias_tt and pump_bias_ss_hot, schematic cells). The bias block's outputs
are separate mirror branches, so the line's voltage does not reach the tank.

**comp_bias cost over a third of every oscillator run.** On the 56 ns trim readout at tt, run alone, the deck took
61 CPU-seconds with the whole oscillator, 32 with vcomp forced by an ideal source and 48 with cml_div2 replaced by
capacitors, with the same number of time points and Newton iterations in each: comp_bias's 66 transistors were
about half of the device-evaluation time. For a while every oscillator staircase held part of comp_bias at an
operating point (its sensor, difference network, replica loop and first filter replaced by a source on filter1),
which read within 0.016 MHz of the whole block. That stand-in is gone, because the drift and trim rows carry the
design's compensation and must be judged on the whole block: every oscillator deck now simulates comp_bias as its
own transistors. With the whole block the vco bench at tt read every figure of the held run of 08297bf to its
fourth digit (settle_error 0.2362 against 0.2358 MHz, drift 2.668 against 2.670 MHz) and took 12.8 CPU-minutes on
a machine whose reference run takes 18 to 20 CPU-seconds (run vco_tt_base). A smaller block by design was built
and is held back for now (section Compensation bias).

## Divider chain

**Starved CML latches.** With standard-threshold devices of 4 to 6 µm, the stack of tail, clock pair and data pair
left the tail in triode (tail node at 0.11 V), and current and swing collapsed. The pairs are LVT now (clock pair
10 µm, data pairs 8 µm), the load is 800 Ω at 0.6 mA, and the clock gates are AC-coupled onto a 1.1 V bias.

**clk2g duty moved with the corner.** With PMOS to NMOS ratios of 2 and a small first inverter the duty was 48 to
55 %. Ratio-3 inverters, a larger self-biased first inverter and 1 mA into 1 kΩ of amplifier swing bring it to
48.4 to 51.3 % (chain bench benches/blocks/cml_div2.sp at tt, ss_hot and ff_cold).

**False duty on the first buffer bench.** The bench measured before the AC-coupled self-bias had settled (5 ns time
constant) and read 40 to 44 % at ss_hot. It now measures after 20 ns.

## Quadrature output

cml_div2's Q outputs drive a second cml2cmos, whose clk2g_q is the PHY's second 2.0 GHz clock, 90° after clk2g.
Its divider-clock output drives a second tspc_div16 whose output is left open, so the I and Q latches and buffers
carry the same loads. The oscillator benches' fixture has the real Q buffer, and the loop bench's power includes it
(3.9 mW more at tt). The vco bench reads the skew on its own 4.0 GHz band (pllbench/quadrature.py): it runs the
oscillator with its divider, both buffers and both dividers for 60 ns, and reads the rising edges of both clocks
from 40 to 60 ns. A reading over 140 to 160 ns agreed within 0.012 ps on the worst mismatch sample.

**Two buffers on one bias output.** cml2cmos carries its own mirror diode on ibias_buf, so a second buffer on the
same output would split its 50 µA between two diodes and halve both tails. The bias block has a second 50 µA output
(ibias_bufq) for the Q buffer, and its other outputs are unchanged.

**Mismatch skew of 3.5 ps rms through the buffer.** Without mismatch I and Q were 0.01 ps apart, but over twelve
mismatch seeds at tt the rising-edge skew had a standard deviation of 3.48 ps and reached 6.2 ps. The first
self-biased inverter set it: its gate swings only ±0.44 V, it fought the keepers, took 72 to 88 ps and switched near
the end of its input's swing, so a few percent of drive or tail current moved its delay by picoseconds. Halving the
keepers gave 2.46 ps, doubling the first inverters with 200 fF couplers 1.89 ps, and both 1.74 ps. With the
amplifier's pair widened to 24 µm and its tail mirror lengthened to 1 µm as well, the deviation is 0.96 ps and the
worst of twelve seeds 1.76 ps, and the buffer is 20 % faster at the same current. clk2g's duty is 47.5 to 51.2 % at
the three corners (chain bench), against 48.4 to 51.3 % before. These runs were made on the quadrature work's own
branch before the merge, on the schematic cells with the capbank extracted.

**The skew's spread and the die-level odds.** With the 29-MOSFET comp_bias (section
Compensation bias), the six mismatch samples of run ci8 drew other values for every device after it and read
-1.63 to +3.15 ps, where the same samples of the netlist of that time read -0.97 to +1.56 ps. The 0.96 ps spread
above, from twelve seeds, would put a die outside ±2 ps about once in twenty-five. The 24-seed study below reads
1.41 ps with mult on every multi-finger device, so a die lies outside ±2 ps about once in six, and six samples all
pass only about 36 % of the time.
A gate offset of 5 mV on one device of the Q path at a time, at tt with no mismatch, moves the skew as below (run
skew, schematic cells). Weighted by each device's Vth spread, which goes as one over the root of its gate area, the
first inverter's PMOS and the second inverter's NMOS of each buffer set most of the spread, and the amplifier pair and
the divider little.

| Device, 5 mV on its gate | Skew moved (ps) |
|---|---|
| cml2cmos xm1, amplifier pair (24 / 0.15 µm) | +0.08 |
| cml2cmos xmp1p, first inverter PMOS (12 / 0.15 µm) | +0.56 |
| cml2cmos xmn1p, first inverter NMOS (4 / 0.15 µm) | -0.16 |
| cml2cmos xmn2p, second inverter NMOS (3 / 0.15 µm) | -0.32 |
| cml2cmos xmn3p, output stage NMOS | +0.01 |
| cml2cmos xmnkp, keeper | +0.02 |
| cml_div2 xmcm1 and xmcs1, clock pairs | +0.21 and -0.22 |
| cml_div2 track and hold pairs | -0.03 to +0.02 |
| cml_div2 xmts, slave tail mirror (48 µm² of gate) | -0.51 |

Larger inverters would load the 200 fF couplers and the amplifier's 1 kΩ loads, so a spread of half the present
one needs about four times the gate area behind an amplifier with four times the current, or an offset-free first
stage. That is the next change to the buffer; until it is made the I/Q goal holds on the present samples but has
little margin over other draws.

**A wider study puts the spread at 1.46 ps.** A seeded Monte-Carlo of the I/Q path alone (the bias block, cml_div2
driven by a tank stand-in of 0.56 V a side at 4.0 GHz through 100 Ω, both buffers, both tspc_div16 and the 100 fF
PHY loads, seeds 1 to 24 at tt, schematic cells, run folders under /work/runs/skew outside the project) reads a
standard deviation of 1.46 ps and a worst seed of -3.48 ps. The 0.96 ps above came from 12 seeds. With mismatch
switched on in one cell at a time (a `.param MC_MM_SWITCH=0` inside each other subcircuit), the figures are as
below.

| Mismatch only in | Spread (ps) |
|---|---|
| every cell | 1.46 |
| cml_div2 | 0.71 |
| both cml2cmos | 1.28 |
| the bias block (ibias_buf and ibias_bufq) | 0.67 |

The bias output of the Q buffer moves the skew by 0.76 ps for 5 mV, because the amplifier's tail current sets both
its falling edge and the divider's load. In this ngspice a device with m = N draws the mismatch of one finger unless
mult = N is given as well (checked on one mirror: m = 40 spread like a single finger, W = 160 µm about six times
less), so the bias outputs (m = 10), the buffer's tail (m = 40) and the divider's tails (m = 24) are simulated with
more spread than the drawn devices have. Resizing the buffer barely moves each device's sensitivity, since the
first inverter's input edge is set by the amplifier pair. The best buffer tried, with a 2 mA tail, half the load
resistance, 24/8 µm first inverters behind 400 fF couplers and 18/6 µm second inverters, reads 1.05 ps, but it adds
about 2.5 mA for the two buffers (about 4.6 mW at tt) and puts clk2g's duty at 51.8 % at ss_hot against 51.1 %
today, so it was not kept.

**mult on every multi-finger device.** Every transistor with m = N now passes mult = N as well, in the cells, the
decks' stand-in mirrors, the block benches and the merged extraction (a unit test holds every leaf cell to it), so
that the kit draws the mismatch of the whole gate area. Nominal runs are unchanged, since the kit's models use mult
only in their mismatch terms. The same Monte-Carlo then reads a spread of 1.41 ps instead of 1.46 ps (worst seed
-2.85 ps), 0.67 ps with mismatch in cml_div2 alone and 1.13 ps in both cml2cmos alone (runs mult24, split_div and
split_buf under /work/runs/mult, outside the project). The buffers' single-finger inverters set the spread, so mult
alone does not bring it inside the goal.

**A larger clk2g side leaves the stand-in behind.** A buffer with a 48/16 µm first inverter behind an 800 fF coupler on the
clk2g side, 18/6 µm second inverters, 2 µm wide load resistors and a tail mirror of 4 µm long fingers read a spread
of 1.11 ps and a worst seed of -2.17 ps over the same 24 seeds, for 1.27 mW more in the two buffers at tt and a
clk2g duty of 48.3 to 52.5 % at the three corners (runs mc_s2 and blocks_s2 under /work/runs/skewfix, outside the
project). A two-inverter chain read 0.88 ps but put the duty at 43.7 % at ss_hot. The larger buffer is not kept,
because the tank no longer reads the same behind it as behind the buffers' input stand-in of the oscillator decks
(decks.BUFFER_INPUT_FF). On scripts/buffer_standin.py's staircase the stand-in read 0.24 to 0.27 MHz low at tt,
0.09 MHz at ss_hot and 0.52 to 1.09 MHz at ff_cold, against 0.04 MHz or less behind the present buffer. No
capacitance fits it, since 40 fF instead of 62 fF moved the readings by 0.06 MHz at most. The same buffer with both
sides enlarged read 0.33 to 0.38 MHz low at tt. With the present stages and only the new tail mirror, or only the new
load resistors, the stand-in read within 0.02 MHz at tt, so the larger inverters and couplers cause it (runs
standin_*, standin_fit, standin_sym_* and diag_* under /work/runs, outside the project). A larger buffer needs a new
stand-in and its study first.

## Detector and pump

**Up and down currents differ with vctrl.** Channel-length modulation of the current sources leaves about ±3 %
at tt and -5.9 % at ss_hot with vctrl at 1.45 V, where the PMOS source has 0.26 V of headroom. An L = 1 µm PMOS
made it ±8 %, so the PMOS stays at L = 2 µm (W/L 160), the NMOS is L = 6 µm (W/L 30) and the mirror is narrowed 1 %
to centre the error. The replica servo below now removes most of it.

**Pump charge at equal phase.** At ff, 1.71 V and 105 °C with passives high, the up current ran 3.1 % above the
down current at the locked vctrl (1.0 % at tt), because channel-length modulation of the source, and of the NMOS
mirror that feeds its diode, moves with process, supply and temperature. The excess flowed through the idle twins
into vbuf, where the hold buffer's output resistance of about 5 kΩ turned 2.5 µA into 12 mV of offset, and sp and
sn shared that offset onto vctrl at every turn-on. Both halves of the +3.5 fC a cycle therefore came from the one
mismatch, and the buffer's own offset is under 0.5 mV. A quarter-size replica of the source, switches and sink now
runs beside the pump, and a five-transistor amplifier compares its middle node with bin and trims the PMOS diode's
current, so the source matches the sink within 0.25 % from 0.6 to 1.2 V at every corner (pump block bench). The
2.5 pF on the replica node sets the match loop's dominant pole and is tied to vbuf. A grounded capacitor was tried
first: the replica could then follow a moving vctrl only by trimming, which moved the up current by ±4.8 % on a
0.6 mV/ns ramp during the phase step, and the loop bench rang (offset drift -44 ps over its last 10 cycles at the
crossing). The amplifier compares with bin rather than vbuf, so a pump held in a static up or down state still
matches and Icp·R1 keeps its meaning. The spur bench's static offset at ff, 1.71 V, 105 °C with passives high went
from -60 to -21 ps (tt +2 ps), Icp·R1 is flat over temperature (2.922, 2.926 and 2.932 V at -40, 27 and 105 °C at
tt), and the pump draws 209 µA at tt against 177 µA. The hold error after 4 µs fell to a few millivolts except at
ss with passives low, where the hold from 1.45 V ends 48 mV from vref09 against 24 mV before, since the buffer's
old offset had happened to speed the slow hold's dead zone (below); the LVT hold switches would address it.

**A false 985 ps reset pulse.** The first detector bench used `uic`, so the pump's large bias gates were still
charging during the run. Solving the operating point with `.ic` gave the true pulse.

**Reset pulse too long.** The true pulse was 465 to 490 ps. Wider clear-path gates and a two-inverter delay brought
it to 420 ps at tt (block bench benches/blocks/pfd.sp), about 260 ps of it from flip-flop output to clear.

**No pins for the lock samples.** The logic's lock detector decides lock from the detector's up and dn, but
the top level `pll` kept them as internal nets between xpfd and xcp, so the logic connected to `pll` could only
have them tied low. Lock then rises 256 REF cycles after tracking starts, whatever the phase error, and loss of lock
rests on the TAP monitor alone. The logic had only ever run around the model, whose XSPICE detector feeds it
directly, and the transistor loop runs from preset codes without the logic, so no bench saw it.
`tests/test_pins.py` now compares the port list of pll_logic with the pins of `pll` (it failed for up and dn before
the fix). up and dn are now pins, driven by the leaf lockbuf. Each pin is loaded in the loop bench, as in the spur
bench and the model's detector deck behind the same buffer, by 58 fF: the D pins of the two sample flip-flops and an
estimated 400 µm of met2. The routed logic puts one port buffer (sky130_fd_sc_hd__clkdlybuf4s15_1, 2.2 fF) ahead of
the flip-flops, so the load is an upper estimate. The route would have loaded the pump's switch drive directly, so
the buffer's small input stage sits on up and dn and an identical dummy on upb and dnb keeps each pair's crossing
aligned.

The first cut, a 0.42/0.84 µm inverter into a 2/4 µm one, delayed the pin's fall by 147, 178 and 223 ps at ff_cold,
tt and ss_hot. At ff_cold the pin then fell 0.66 ns after REF, against the 0.7 ns of the logic's two delay cells at
the fast corner before its clock tree. Both stages are now skewed toward that falling edge (a 1.68 µm pull-up into a
4 µm pull-down), and the buffer delays it by 88, 110 and 136 ps. The pump and detector block benches (benches/blocks,
runs in /work/runs/pins outside the project) give, without and with the buffer:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset pulse, up (ps) | 417.0, 416.0 | 540.5, 539.3 | 336.3, 335.7 |
| REF to up (ps) | 219.4, 223.2 | 285.8, 290.4 | 171.7, 174.7 |
| up and upb crossing skew (ps) | -4.0, -4.4 | -9.2, -9.7 | -2.2, -2.0 |
| static phase offset, block bench (ps) | -9.0, -10.5 | -2.2, -3.6 | -11.8, -11.5 |
| gain within 10 ps over gain at 100 ps | 1.02, 0.96 | 0.97, 1.01 | 1.04, 1.03 |
| REF to the lock pin's fall (ps) | none, 749 | none, 966 | none, 599 |
| detector power with its buffer (mW) | 0.162, 0.247 | 0.150, 0.228 | 0.175, 0.268 |

The gain within 10 ps stays within 5 % of the large-signal gain, so the buffer adds no dead zone. The pump's match
is unchanged, since neither the pump nor its bench changed (-0.03 % at 0.9 V at each corner). The spur bench reads
-97.6, -109.8 and -85.9 dBc against -101.5, -100.0 and -85.4 dBc in run ci13, within the few decibels of solver
tolerance that its figure carries, and its static offset moves from +2.5, +2.9 and -0.1 ps to +3.6, +4.7 and +0.8 ps.
The transistor loop (loop bench, extracted capbank, one run a corner) locks at every corner, with step_error_pct
15.37, 19.17 and 12.38 % (15.59, 19.25 and 12.28 % in run ci13), power 20.36 mW at tt (20.28) and tank sidebands
of -72.2, -74.4 and -68.6 dBc at 125 MHz. Its settled offset after the step's tail moves by about 3 ps, from +4.5,
+5.9 and -1.1 ps to +7.2, +8.8 and +1.7 ps. The first cut, with 60 % of this input width, moved the spur bench's
offset by 0.6 to 1.1 ps against 1.0 to 1.8 ps, so the move follows the load added on the detector's outputs. The logic's
constraints still place up and dn 0.42 ns after REF, earlier than the pins fall, and the model's logic reads its
XSPICE detector without the buffer's delay (pending lock_sample_timing).

**The spur bench's figure is still falling at 1500 ns.** Reading the spur bench's own waveforms of the run of fe2562d
(ci6) with the window ending earlier, ref_spur at tt is -89.8, -91.9, -95.5, -98.4 and -100.7 dBc at 600, 800, 1000,
1200 and 1500 ns, and the static offset 4.5, 3.8, 3.4, 3.3 and 2.9 ps; ss_hot falls the same way (-95.2 to -103.2
dBc), while ff_cold is flat from 1000 ns (-85.2 to -85.3 dBc). Removing a linear or quadratic trend before the tone
sum changes nothing, so it is the 125 MHz ripple itself that shrinks as the pump's offset settles.

**The spur's settling at the 100 ps step.** `make spur-settling CORNER=tt` runs the spur bench's own band search,
Kvco and deck for 6000 ns, about ten times the filter zero's time constant (R1 C1 = 580 ns), and reads ref_spur and
the static offset with the 32-cycle window ending every 500 ns from 1000 ns. With `RELTOL=1e-5` the spur deck runs
at that relative tolerance instead of 1e-4, in a folder of its own. The runs below were made on the tree of b7e5f9c
with the drawn bank's extraction and the time step bounded at 100 ps, as in the sign-off, and read the tone with the
window's trend taken out (below). Each took 6.2 to 6.9 CPU-minutes at reltol 1e-4 and 10.1 to 10.3 at 1e-5, with
its folder in /work/wt/measures/build/spur_settling, outside the project (tt, ss_hot, ff_cold, tt_reltol1e-5 and ss_hot_reltol1e-5).

| Window end (ns) | tt (dBc) | tt offset (ps) | ss_hot (dBc) | ss_hot offset (ps) | ff_cold (dBc) | ff_cold offset (ps) | tt at 1e-5 (dBc) | ss_hot at 1e-5 (dBc) |
|---|---|---|---|---|---|---|---|---|
| 1000 | -95.15 | +3.50 | -98.48 | +4.54 | -85.40 | +0.59 | -95.31 | -99.62 |
| 1500 | -100.90 | +3.05 | -101.62 | +4.09 | -85.47 | +0.40 | -100.03 | -105.34 |
| 2000 | -102.17 | +2.95 | -101.39 | +3.90 | -85.34 | -0.04 | -101.16 | -105.03 |
| 3000 | -102.44 | +2.82 | -100.81 | +3.74 | -85.41 | +0.07 | -101.19 | -103.16 |
| 4000 | -102.20 | +2.85 | -100.36 | +3.74 | -85.44 | +0.19 | -101.16 | -102.65 |
| 5000 | -102.31 | +2.81 | -100.40 | +3.77 | -85.44 | +0.15 | -101.17 | -102.54 |
| 6000 | -102.23 | +2.83 | -100.13 | +3.67 | -85.42 | +0.17 | -101.19 | -102.50 |

At reltol 1e-4 the tt figure settles by 2500 ns and then wanders within 0.3 dB of -102.3 dBc, and ff_cold stays
within 0.15 dB of -85.4 dBc throughout. At ss_hot the figure is lowest near 1500 ns and then creeps up to
-100.1 dBc at 6000 ns. At reltol 1e-5 both tt and ss_hot settle smoothly, tt within 0.05 dB of -101.2 dBc from
2500 ns and ss_hot to -102.5 dBc, and their static offsets are 0.25 and 0.46 ps larger. The tighter tolerance
therefore moves the settled figure by +1.0 dB at tt and -2.3 dB at ss_hot. The ripple behind these figures is 11 to
14 µV, below the solver's voltage tolerance on vctrl at reltol 1e-4 (about 86 µV at 0.85 V), so the differences
between corners at the 1 to 2 dB level, and the 1.4 dB that ss_hot moved between the 20 and 100 ps step bounds, are
tolerance rather than circuit. The verdict does not depend on it, since every corner lies at least 45 dB inside the
-40 dBc limit. The earlier table of these runs, made at the 20 ps bound on the tree of 00c1929, had every corner
within 0.03 dB over the last 1000 ns and ss_hot settling at -101.5 dBc.

**The spur bench runs 4000 ns.** Its 1500 ns reading was not settled, so the bench runs its deck for 4000 ns and
reads the last 32 cycles. At the 100 ps bound and reltol 1e-4 the figure moves by +0.24, +0.45 and -0.04 dB from
3000 to 4000 ns at tt, ss_hot and ff_cold, and the 4000 ns reading lies within 0.03, 0.23 and 0.03 dB of the
6000 ns one. Every run prints its move over the last 1000 ns as ref_spur_settle_db. At reltol 1e-5 the ss_hot figure
still rises by 0.51 dB from 3000 to 4000 ns and by 0.16 dB more to 6000 ns, while tt moves by 0.03 dB. The
deck costs about 2.7 CPU-minutes more a run than at 1500 ns on a machine whose reference run takes 18 to 20
CPU-seconds, about 24 over the three corners and six mismatch samples.

**The tone is read with the window's trend taken out.** `measure.tone_amplitude` fits a straight line by least
squares through the mean of each reference period of its 256 ns window and subtracts it before the Fourier sum.
The period means hold none of the tone or its harmonics, so a pure tone reads as before, while a ramp of height h,
which the plain sum reads as h/(32π) of tone, now reads as none. A vctrl slope of 1.2 mV across the window would
otherwise equal the whole 12 µV ripple behind -102 dBc. In the runs above the slope across the window was 0.2 to
119 µV, and taking it out moved the figure by at most 0.18 dB (ss_hot at 6000 ns) and by at most 0.04 dB at tt from
2000 ns on. The spur bench at tt reads -102.20 dBc with ref_spur_settle_db at +0.24 dB (/work/wt/measures/build/sim_spur_tt, outside the project, 4.1
CPU-minutes), against -102.2 dBc and +0.25 dB in run ci11.

## Logic

**Lock samples on REF alone never see FB leading.** When FB leads, dn rises at FB's edge and falls with the reset
pulse that REF's edge starts, so a sample of up and dn 1 ns after REF's rising edge always finds dn low. With REF
samples only, the logic bench's loop with the pump off and the oscillator 5.7 MHz above target read as locked for
2141 of 4000 cycles, and a 20 MHz step in lock was seen after 1.47 µs. The lock detector now also samples up and dn
1 ns after TAP's rising edge, which is an FB edge, and retimes that sample into the REF-sample domain. Both residual
signs then stay unlocked and the step is caught in 0.22 µs (logic bench cases pump_off_release and pump_off_lock).

**d_cosim takes each vector most significant bit first.** With the nodes listed bit 0 first, a counter on input bit
0 failed at every sample. The wrapper's node lists are reversed, and the counter check matches 57 of 57 samples.

**Exact ties in the trim rule.** At an exact tie between two slope codes, the floating-point division of the
bench's Python trim rule goes either way, and the RTL takes the even code. The trim cases leave exact ties out.

**Cases at limits and mode changes.** Seven new logic bench cases each failed on the earlier RTL, and each fault
was mended where it arose. A one-cycle pgood low in lock reran the whole sequence, because pgood went straight to the
sequencer. pgood now passes its rise at once and a low only after 64 logic cycles (pgood_glitch_lock,
pgood_drop_lock). A window was acknowledged whenever done was low, so a counter that had stopped with its old count
acknowledged the next window, and a TAP stopped for 309 cycles read 731 counts. The counter's done now resets high,
and a window counts only once done has been seen high and then low after its start (tap_stall_monitor). After a
failed search lock rose for 1,859 of 2,000 cycles, because starting to track cleared the bad-count flag. Lock is now
barred until a band write or a start from manual codes (search_out_of_range, search_failed_band_write). With no bit
kept, band 0 won unchecked, since band 1's count was never stored (band_one_nearer). Readouts at 0.8 and 1.2 of the
expected count passed the trim, whose bounds were 0.5 to 2 (trim_readout_low, trim_readout_high). Lock time is
unchanged by the mending: 60.85, 52.50 and 52.13 µs in the cold starts at -40, 27 and 105 °C. The whole bench now
takes about 3 minutes.

**The logic through the stock flow.** `python3 -m pllbench.flow` runs rtl/ (with the two-cell edge_delay.sv)
through OpenROAD-flow-scripts on sky130hd with CORNERS = slow fast (ss 100 °C 1.60 V and ff -40 °C 1.95 V), a
5 % derate at both, HOLD_SLACK_MARGIN 0.10 ns and OR_SEED 1, then times 6_final.odb at each corner alone. The stock
flow's own final report mixes the two corners, and on one path it read -0.50 ns of hold where each corner alone
reads +1.39 ns, so the bench reads neither that report nor a mixed session. The first try, at 45 % utilisation,
missed hold by 0.62 ns on rst_n's removal against the delayed-REF clock of the lock detector's sample registers.
Each of those registers holds its reset value at D or samples up and dn when reset is released, so removal is not
checked there (a false path in flow/constraint.sdc, on the pending list as reset_release until a test shows it).
Padding the cells by two sites in global placement cut the detailed router's time from about 9.5 to 4 to 6
minutes. The flow reads the SDC's first period as picoseconds for ABC, so ABC_CLOCK_PERIOD_IN_PS is given as 16,000.
The power report counts TAP at the SDC's 13.6 ns (the dividers' 4.7 GHz limit), not at 62.5 MHz, so the logic's
power is an upper estimate.

**Reset release without a synchroniser.** rst_n reaches tap_counter and lock_detect without a reset synchroniser,
and flow/constraint.sdc leaves its removal against the delayed-REF registers unchecked. `scripts/reset_release.py`
shows that this is safe: Yosys flattens pll_logic, finds the 19 registers whose asynchronous reset traces back to
rst_n, sets every register to its reset value with the inputs free, and proves by SAT that D equals the reset value
for each of the 12 registers of the counter and the detector. The four up and dn samples take their ports directly,
and the sequencer's clk, reset_first and reset_n are timed by the flow. The claim holds only at pll_logic's level:
counter.go_first and the detector's enable synchroniser hold because go and tracking are sequencer registers that
reset_n keeps at 0 for two logic-clock edges after release. A planted patch that lets the clean-cycle counter run
without its enable is caught (tests/test_reset_release.py).

## Loop model

**The bank bits do not add exactly.** Band 31 read 3.5 MHz (tt) to 13 MHz (ss_hot, at the MSB change between bands 15
and 16) off a law with one capacitance a bit. Each band that the ramps use is now also read at 27 °C, and the
difference is put on the highest bit in which it differs, so the law is exact between those bands. That moved the
ss_hot ramp's lowest control voltage from 0.807 to 0.826 V.

**A B-source pump made the ramps three times slower.** The pump is a Verilog-A block now, with its up and down
currents cubic in vctrl and quadratic in temperature.

**d_cosim does not survive ngspice's reset.** Each run of the logic gets an ngspice session of its own. A live
millisecond of logic costs about 32 CPU-seconds for each 80 µs, so the ramps replay the codes and hold that the
logic set in the cold start at that end. Lock and loss of lock through a ramp first came from a Python copy of the
lock detector, which lacked the RTL's TAP-edge sample and its monitor. The RTL now runs in plain Icarus on each
ramp's recorded REF, TAP, up and dn, and gives the flags itself. On the four cold starts it matches d_cosim edge for
edge (1.001 ns earlier, d_cosim's output delay), and the bench checks that on every run.

**A replay does not count exactly as its cold start did.** Before the search the loop slews on band 0, so the
replay's TAP phase differs from the logic run's, and a window can count one more or one less. The band nearest 4.0
GHz counts about 512 by design, so on ramp_up at tt the replay's window read 512 against the logic run's 513, the
search skipped its extra window, kept the same band 13 and released hold 8.8 µs earlier. Taken as a mismatch, that
gave ramp_unlocks = 1. The check is now window by window: a different band, a count more than one apart, a release
more than 4 logic cycles off on the same path, or lock before the replay releases hold fails the ramp, and a path
that parts at a window whose counts are one apart is counted in ramp_search_divergences.

**A cold start's search sits on the 512 count.** The band nearest 4.0 GHz counts about 512, so whether the search
takes its extra window on the next code turns on a count of 512 or 513, and a lock time is about 52 or about 61 µs
accordingly. The buffers' stand-in moved the model's law at -40 °C at tt by a few kHz, and the cold start there
now counts 513 and takes the extra window: lock_time at tt went from 52.5 to 61.3 µs (sign-off runs of 03c8212 and
eb295d1, model), as at ss_hot and ff_cold already, against the 70 µs limit. The off code chosen for ramp_offcode at
ss_hot moved from 8 to 6 in the same way, and that stretch figure from 0.395 to 0.497 V. Both are the design's
search, not a change in the loop; the 70 µs limit holds either path.

**The model's clocks lost edges with the pump quiet.** In the planted case, with the pump's inputs held low, REF
stayed high for 64 ns, because model/reference.va and model/vco.va bound their time steps only to land just past
rising edges, and in normal runs the pump's bridge edges supply the other time points. A 500 MHz digital clock
through a bridge first stood in. Both sources now land a time point 2 ps past every half cycle of their integrated
phase, so every edge of REF, FB and TAP has one, and the stand-in is gone. The longest REF interval in the planted
deck is 8.002 ns again, and the RTL flags the loss at 57.657 µs as before. The ramps take 10 to 16 % more time points
at tt and about 30 % more at ss_hot and ff_cold, and every other model figure is unchanged to its printed digits
except one edge offset read at the recording's 1 ps resolution (model bench at three corners, run on its own branch
before the merge). The missing points had also made the model's step rise about 0.16 ns slow at the step deck's
then 10 ns largest step (see Step comparison).

**The logic's failure cases through the model.** The logic bench closes its loops around a behavioural analog
model in Icarus. The search that can't succeed and the two pump-off cases now also run through d_cosim on the
ngspice model at each corner (model/README.md). The out-of-range search phase-locks the loop itself on band 31,
so only the failed-search bar keeps the lock flag low there. The four sessions cost 1.4 to 1.6 CPU-minutes a corner,
run beside the ramps.

**The model and the loop bench imported each other.** pllbench/model.py had grown to 1,525 lines holding the fit,
the decks and the bench, and it took the oscillator from bench.py while the loop bench took its step helpers from
the model. The model is now three modules below the benches: pllbench/fit.py (the block measurements, the frequency
law and the step helpers that the loop bench uses), pllbench/loopdeck.py (the model's ngspice decks and scenarios) and
pllbench/model.py (the bench), with the oscillator in pllbench/oscillator.py under all of them. tests/test_imports.py
fails on any import cycle in pllbench. Every function body moved unchanged, and the model, trim and loop benches at tt
printed the same figures and wrote the same decks as the clean-clone run of 1ef152b (47, 14 and 28 figures, run
after the split on its own branch).

**The pump-mirror fault has a short bench.** Aimed at bandwidth_tt, the fault reran the whole model bench at tt (31
ngspice runs, about 25 CPU-minutes) to read a pump current a quarter of its value. It is now aimed at
bandwidth_preset, a row held at tt alone on the preset bench (pllbench/preset.py). That bench takes the band from the
logic's search on transistors and estimates the preset from the band's 0.9 V reading with the plan's 150 MHz/V. It
then reads the band 50 mV either side of the estimate in one staircase and takes the preset and Kvco from that pair,
which is read again about the new preset where the two lie more than 20 mV apart. Beside the oscillator it runs the
model bench's pump characterisation (the pump on its bias block with up or down held, the filter's kit R and C, and
the vctrl node's capacitance) and its detector and divider delay deck on the searched band. Bandwidth and margin come
from the linearised loop that gives bandwidth_low and phase_margin (fit.linear_loop, which the model bench now calls
as well, with the same arithmetic), with the pair's Kvco in place of the fit's. At tt the bench read band 13, a
preset of 0.8846 V, 163.6 MHz/V (163.7 from the model bench's two runs, 167.8 from its fit) and 100.8 µA, which give
2.063 MHz, 54.88° and a closed-loop -3 dB frequency of 3.547 MHz. A model bench run of this branch at tt printed its
figures unchanged (2.034 to 2.150 MHz and at least 54.28° over the ramps), the same filter, node capacitance and
delays to every digit, and a preset of 0.8849 V, in 31 runs and 22.3 CPU-minutes. The same loop at the preset with
the fit's Kvco gives 2.108 MHz and 54.50°. The preset
bench took 5 ngspice runs (7 oscillator readings), 2.47 CPU-minutes and 1.79 minutes of wall time. With the patch
applied to a copy of the tree, the pump carried 28.7 µA and the bench read 0.678 MHz (the model bench read about
0.68) and 58.40°, which fails the row's 1.3 MHz floor, in 2.59 CPU-minutes and 2.36 minutes. Both runs were `signoff
sim` of the one bench at tt, so the fault stage, with every core busy, will take longer. bandwidth_tt and
bandwidth_low still hold the model's own figure.

## Noise budget

The noise bench (`python3 -m pllbench.noise`) estimates the integrated jitter at the 2.0 GHz output from 10 kHz to
40 MHz at each corner. It finds the band by the logic's search and the control voltage for 4.0 GHz, fits the model's
loop there, and shapes every source by that loop: the oscillator's phase noise from its impulse sensitivity
function (20 differential charge kicks of 1 % of q_max in one transient, each read against the same run's
free-running phase before its first kick)
and `.noise` at 16 points of its settled cycle; the pump's `.noise` with both branches on, scaled by the measured
reset overlap; the filter's `.noise` at vctrl; every bias node that moves the tank (vcomp, the four varactor gate
feeds, the tail bus and the bank's switch bias), each with its gain from eight settled offset runs; the dividers'
and the buffer's edge noise over their slew; and the reference, assumed at -140 dBc/Hz at 10 kHz falling as 1/f to
a -155 dBc/Hz floor. ngspice's devices are silent in transient, so every figure is an estimate, and the jitter of a
noiseless run is never quoted.

**The first estimate missed by a factor of two.** On the schematic cells at tt the bench gave 3.16 ps against the
specification's 1.5 ps, 94 % of it from the oscillator: the tail current's noise (see Oscillator). With the tail's
low-pass the clean-clone run of fe84fda gives the figures below. The oscillator's own term and the tail check
(the tail bus's measured gain times its `.noise`) agree within 0.3 dB from 1 kHz to 100 MHz, because the impulse
sensitivity function already carries every device that reaches the tank through the tail, so the tail check is
printed and left out of the total.

| Corner | jitter_ps | pump | oscillator | filter | vcomp | reference | free-running L(1 MHz) | tank Q | swing |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.844 | 0.721 | 0.399 | 0.123 | 0.102 | 0.075 | -102.0 dBc/Hz | 11.0 | 1.12 V |
| ss_hot | 1.062 | 1.013 | 0.227 | 0.160 | 0.122 | 0.075 | -107.5 dBc/Hz | 8.4 | 0.92 V |
| ff_cold | 0.669 | 0.527 | 0.384 | 0.094 | 0.076 | 0.076 | -101.8 dBc/Hz | 15.0 | 1.36 V |

The pump is now the largest share: 18 pA/√Hz with both branches on at tt, mostly the replica servo's own devices
(xrsink 12.6 and xrsource 7.6 pA/√Hz), which the servo copies into the output, during a 5.1 % duty (6.6 % at
ss_hot, where Icp is 81 µA). The duty scaling is taken as linear for the flicker part too, which overstates it. The
free-running oscillator at tt, band 13 and 0.885 V, has Γ_rms 0.81 and Γ_dc 0.43 (a kick near the peak moves the
amplitude, and the amplitude the frequency), a 1/f³ corner at 5.3 MHz, and the vco cell draws 9.4 mW (the
impulse-sensitivity run on the schematic cells at tt, band 20). The bench takes about 7 CPU-minutes a corner (section CPU time of the sign-off).

**KLU stopped the offset runs.** On the drawn bank's extraction the eight offset decks failed at their first time
point (timestep too small) at tt and ss_hot, even with every offset at 0 V, while the same circuit without the
series sources ran. The offset decks run on ngspice's default sparse solver instead.

**The coil and the bank come from the supplied netlist.** The bench used to read the coil's elements from
`analog/coil.spice` and to put the bank's schematic into its bias-noise deck, so a fault in the coil or in the drawn
bank could not reach the jitter row. It now takes both from the netlist that signoff supplies, and it stops before
its first run if that netlist holds no coil or no capbank. The extraction renames the bank's inner nodes, so the
plates and compensation gates that the deck sums are found by their connections (a MIM capacitor on a tank pin,
the switch that a code bit drives, the resistor to a segment's select switch). A bank with a unit missing, or with
a plate that nothing claims, fails. At tt the jitter reads 0.8454 ps in the last sign-off and 0.84539 ps now, with
the same terms (pump 0.721, oscillator 0.399, filter 0.123, vcomp 0.101 and reference 0.075 ps), both from the
schematic leaves and the extracted capbank. The supplied coil is the schematic's, so q_max and the tank's Q (11.0)
do not move. The extracted bank's capacitance lowers the vcomp and bank noise only above 1 to 4 MHz, by 3.6 and
10 % at 40 MHz, which changes the total by far less than 0.001 ps. The bank's own term is 0.007 ps. The run is in
`/work/runs/noisenet/noise_tt` (10.5 CPU-minutes, 6.7 minutes wall).

**Each kick is read against a settling carrier.** The kick run's carrier is still settling after 50 ns, by 60, 104
and 16 kHz over the quiet stretch at tt, ss_hot and ff_cold and by 9, 20 and 1 kHz more over the kicks, with a
time constant of 8 to 11 ns. A carrier that is off by Δf over the kicks adds 2π·Δf·2 ns to every step, which is
1.3·10⁻⁶ in Γ per hertz at a kick of 1 % of q_max. The bench now fits the cycle count of the rising and falling
crossings from 50 ns to the pause with a frequency ramp that decays with a time constant τ, chosen from 2 ns to 2 µs
or infinite (the plain ramp) by the least residual, and carries that course on over the kicks. Every τ whose fit
leaves at most three times the best residual power gives another course, and the widest gap to the best one, plus
three standard errors, is the open error. The run fails where the open error biases Γ by more than 0.02, which is
15.9 kHz at 1 % of q_max and 2 ns between kicks. The fit ends at the pause, because the pause and the kick source's
restart corner each leave a phase step of about 3·10⁻⁵ rad, which a fit up to the first slot took for drift
(ff_cold then failed with 39.5 kHz open). The run also fails unless every corner of every kick is a time point of
the written waveform within 1 fs, so a kick source that loses its breakpoints no longer passes unnoticed.

The fits were judged on runs of the same deck that pause and resume but never place their kicks (study_free20 in
/work/wt/measures/build/isf_study/CORNER, outside the project), whose crossings after the pause follow nothing but the carrier. Read against each fit as if
they had been kicked, they give the bias in Γ below, as the mean over the 20 slots with the worst slot in
parentheses. The plain ramp carries the carrier on by 39 to 250 kHz over the kicks, where it has nearly settled, so
it is not used.

| Fit of the quiet stretch | tt | ss_hot | ff_cold |
|---|---|---|---|
| Straight lines through the last 5 ns (before) | +0.014 (0.018) | +0.031 (0.040) | +0.002 (0.008) |
| Plain ramp from 50 ns | -0.094 (0.175) | -0.153 (0.292) | -0.026 (0.048) |
| Settling ramp from 50 ns (now) | +0.001 (0.005) | +0.000 (0.005) | +0.001 (0.008) |
| Open error of the settling ramp | 0.007 | 0.010 | 0.007 |

On the kicked study runs of the same decks the raw Γ_rms moves from 0.8500 to 0.8493 at tt, from 0.7431 to 0.7411
at ss_hot and not at all at ff_cold, and the noise bench's figures barely move:

| Corner | jitter_ps before | jitter_ps now | l_free_1mhz (dBc/Hz) | isf_rms | drift_tau_ns | drift_ahead_khz | drift_bias | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8454 | 0.8453 | -102.02 | 0.8087 | 9.5 | 10.6 | 0.0068 | 9.4 |
| ss_hot | 1.065 | 1.0646 | -107.50 | 0.7200 | 11.2 | 26.0 | 0.0101 | 9.2 |
| ff_cold | 0.6687 | 0.6687 | -101.85 | 0.8335 | 8.0 | 1.9 | 0.0070 | 11.1 |

The jitter before is that of run ci11, and the runs now are in /work/wt/measures/build/sim_noise2_CORNER, outside the project, on a machine shared with
other work. L(1 MHz) and isf_rms lie within 0.03 dB and 0.3 % of the ninth attempt's final runs at tt and ss_hot
(-102.015 and -107.470 dBc/Hz, 0.80947 and 0.72197). The margin of drift_bias to its limit is smallest at ss_hot.

**The kicks' own corners leave a phase step.** The same deck with kicks of zero current (study_quiet) reads
+0.009, +0.007 and +0.009 in Γ at tt, ss_hot and ff_cold (mean over the slots, 0.004 to 0.015 a slot). ngspice
cuts its 2.5 ps step to 0.1 to 0.5 ps at each kick's four corners, and the trapezoidal rule's phase error over
those short steps differs from that of full steps, by about 1.2·10⁻⁴ rad a kick at tt. It is not drift, so the
guard does not see it. It adds nearly the same to every kick, so it barely reaches L(f), and it is most of the raw
Γ's mean (0.009, 0.008 and 0.006 at the three corners). The first slot's reading window also holds the pause and
the restart corner.

## Step comparison

The row step_agreement holds the model's answer to a 300 ps reference step within 20 % of the transistor loop's,
on the peak excursion, the 50 % rise and the 10 % settling of the cycle-averaged vctrl. Each attempt is
recorded here.

**First attempt: a loop that had not settled.** The transistor loop ran closed for 150 ns from the preset with the
reference on a fixed 125 MHz grid, then stepped. The oscillator's fresh start made FB lag that grid by about
125 ps in its first 50 ns, so the loop pumped C1 away from the preset, and at the step vctrl sat 10 mV below C1
(906 against 916 mV at tt). Both loops then relaxed through the zero's slow tail (R1·C1 is 0.58 µs) towards
different levels, the transistors to 914 mV and the model to 909 mV, and the 10 % settling band (6.7 mV) read 294
ns against 192 ns. The sign-off run on 86945d9 gave 34.6, 21.9 and 35.1 % at tt, ss_hot and ff_cold.

**Second attempt: a held start and the tank in its loop.** The loop bench now holds vctrl at the preset through
1 kΩ for the 150 ns, as the oscillator benches do, with the reference following FB, and reads FB's edges. The main
run repeats that start with the reference on those edges, releases vctrl half a period before the step, and
steps. The loop meets its step settled, at zero phase error and with C1 at the preset. The FB period over the last
eight held cycles gives the tank's frequency in its loop at the preset, 0.34 MHz below the oscillator bench's
reading at tt (the divider and the filter load vctrl's 8 GHz ripple differently from the bench's 1 kΩ), and the
model's fixed capacitance takes that offset. A 10 Ω hold was tried first and failed: it shorted vctrl's 8 GHz
ripple (50 mV peak to peak, the varactor's second harmonic), which moved the tank 0.9 MHz, and the ripple's return
at the release stepped the cycle-averaged vctrl by 20 mV. The 1 kΩ hold then failed once more while the reference was kept low as FB's edges were read: the detector's dn stayed high, the pump sank 100 µA through the hold, the tank ran 16 MHz slow, and the main run met its step 546 ps off, so the reference now follows FB in that run. The model also started from a single sample of vctrl,
which caught that ripple 20 mV low, so it now starts from vctrl's average over the half period before the release.
With the old pump this gave 6.5 % at tt, 13.0 % at ss_hot and 7.2 % at ff_cold (loop bench outside CI on the
commit before the pump's replica servo, the tt figure from the model rerun on that run's state). The clean-clone
sign-off of 453a3cf, with the servo, gives 13.4, 20.9 and 9.3 %. Peak excursion and 10 % settling agree within 5 %
at every corner (ss_hot: 64.2 against 63.6 mV, 341 against 337 ns), but at ss_hot the transistor loop's
cycle-averaged vctrl now rises up to 5 mV slower than the model's over the first 40 ns, so its 50 % rise reads 16.2
ns against 12.8 ns. The model's pump is fitted to static currents, and the servo's dynamics during the first
pulses are not in it. The row stayed open on the schematic. On the extracted bank (sign-off run of a9bc21e) it
reads 15.5, 19.9 and 11.3 %, met at every corner, with the 50 % rise still setting the figure (16.3 against 13.0
ns at ss_hot).


**Third attempt: the pump's short pulses.** The model's pump now carries an onset time a direction, fitted to
the charge that pulses of 450 to 900 ps deliver on the pump at five held outputs and three temperatures
(`pllbench/pump_charge.py`, run inside the model and loop benches). Pulses up to 100 ps deliver nothing, 200 ps
pulses about half, and from 450 ps on each pulse falls short of its static charge by 0 to 33 ps. The detector's
reset pulse (406, 529 and 326 ps at tt, ss_hot and ff_cold) keeps the loop out of the dead zone. The onsets move
step_error_pct by under a point (15.80, 19.24 and 11.98 % on the loop bench, run on its own branch before the
merge), because they shift only the model's static balance. Into a moving vctrl the first stepped pulse
delivers about 18 % less than on a held output at ss_hot and 105 °C, since the switch nodes follow vctrl while on
and the replica buffer lags it. A model with those switch nodes and the replica buffer resolved pulse by pulse,
fitted to a pulse train into the filter, brought the rise within 8 to 12 % but the peak 16 to 18 % low, and made
the model bench 2.6 times dearer (best 16.2 % at ss_hot, 17.6 % at tt), so it was dropped. Spreading the same
loss over the period made every corner worse (19.6 and 22.0 %). The onsets stay, and the aim of 10 % is not reached
(pending item model_pump_charge). With the quadrature buffer and the FB buffer in, the loop bench gives 15.50,
19.07 and 12.09 % (loop bench runs of e2ba339). The crossing at ss, 1.89 V and 105 °C with passives high
(`ss_hot_highv` in pllbench/kit.py, schematic capbank, outside CI) gives 21.97 %, 22.59 % with the static pump.

**The model step ran unconverged.** The model's step ran with a 10 ns largest step, and its clocks landed a
time point 2 ps past each edge. Cut to 20 ps on ci2's decks, the ss_hot model's 10 % settling moved from 333 to
190 ns and the figure would have read 44 %, so the row was judged at a setting that had not converged. Two errors
were at work. Steps of up to 4 ns between edges deepen the undershoot by 1.5 to 1.9 mV. Any time point that falls
between an edge and its landing point makes that edge early by up to 2 ps. Late in the tail the pulses are 20 to 40
ps wide, so 2 ps moves the undershoot by a few percent, and at a 5 ps largest step the edges scatter by ±2 ps. The
step deck now lands its clocks 0.1 ps past each edge and holds its step to 5 ps. On the states of the loop bench runs
ts/new_tt, ts/new_ss_hot and ts/new_ff_cold (model, the step deck rerun at each setting), 1 ps gives the same peak to
0.003 mV, the same rise to 0.001 ns and the same settling to 0.7 ns at every corner.

| corner | setting | peak (mV) | 50 % rise (ns) | 10 % settling (ns) | undershoot (mV) | band (mV) |
|---|---|---|---|---|---|---|
| tt | 10 ns, 2 ps landing (before) | 68.15 | 11.25 | 181.7 | -5.92 | 6.82 |
| tt | 5 ps, 0.1 ps landing | 68.44 | 11.18 | 186.4 | -4.20 | 6.84 |
| tt | 1 ps, 0.1 ps landing | 68.44 | 11.18 | 186.5 | -4.20 | 6.84 |
| ss_hot | 10 ns, 2 ps landing (before) | 61.66 | 13.17 | 303.1 | -8.83 | 6.17 |
| ss_hot | 5 ps, 2 ps landing | 61.50 | 12.95 | 299.2 | -6.67 | 6.15 |
| ss_hot | 5 ps, 0.1 ps landing | 61.47 | 13.04 | 306.5 | -6.91 | 6.15 |
| ss_hot | 1 ps, 0.1 ps landing | 61.47 | 13.04 | 305.8 | -6.91 | 6.15 |
| ff_cold | 10 ns, 2 ps landing (before) | 74.77 | 9.22 | 178.8 | -4.03 | 7.48 |
| ff_cold | 5 ps, 0.1 ps landing | 74.57 | 9.22 | 184.8 | -2.47 | 7.46 |
| ff_cold | 1 ps, 0.1 ps landing | 74.57 | 9.22 | 184.9 | -2.45 | 7.46 |

Against the transistor loop (loop bench runs ts/new_*), step_error_pct moves from 15.41, 18.95 and 12.89 % to
15.91, 19.73 and 12.89 % at tt, ss_hot and ff_cold. The row is still met at every corner. At ss_hot it has 0.27
points to spare, and the 50 % rise sets it (16.25 ns on transistors against 13.04 ns). The settling figure no longer
depends on the band edge, because the converged undershoot (6.91 mV at ss_hot) lies 0.76 mV outside a 6.15 mV band,
and the transistor loop's own undershoot is 8.87 mV. The model's converged undershoot is shallower than the
transistors' at every corner (4.19 against 5.81 mV at tt, 2.44 against 7.17 mV at ff_cold). The deck costs about 12 CPU-seconds a corner against 1 before. The transistor loop's
own 5 ps step was not varied in this study.

**The transistor pump's charge per cycle after the step.** The charge that each reference cycle moves onto the
filter was read from C1's and vctrl's averages over 1.25 ns before consecutive REF edges, with the model's C1 and
C2 for both loops (ss_hot, run ts/loop_ss_hot, the model's step rerun at 5 ps). Over the first four cycles, at 300
to 270 ps of phase error, the transistors move 18.9 to 20.0 fC a cycle and the model 20.8 to 23.1 fC, about
0.066 against 0.077 fC a ps of error. From 160 to 77 ps of error the transistors move 0.078 to 0.080 fC a ps and
the model 0.074 to 0.064, since its onsets move its balance by about 12 ps of error. The transistors' shortfall grows
with the pulse's width, while the model's onsets take a fixed charge from every pulse. A model of that shortfall,
or of the vctrl node's charge into the varactors' gates, which this reading can't tell apart,
is where a fourth attempt at the rise would start.

## ngspice

**A note on the error stream split a printed value.** ngspice's output and error streams went to one log, and a
note on the error stream once landed inside a printed `name = value` line. Each run now writes its output to
NAME.log and its error stream to NAME.err, both are scanned for failures, and printed values are read from the output
alone (tests/test_spice.py, with a stand-in ngspice that writes a note in the middle of a value).

**"Too many iterations without convergence" is no failure.** Every transistor loop run prints it at its first pause.
ngspice keeps the text of an operating point that ran out of iterations before gmin or source stepping recovered it,
and prints it at the next `stop` in place of "pause requested". A fatal convergence failure always ends in
"Timestep too small" and "simulation(s) aborted", which the failure pattern matches, so the message is left out of
it. tests/cases/ngspice holds a deck of each kind.

## Block benches

**The bias bench failed by design.** Its settling used `meas ... cross=last` on a ±2 % band edge, which fails when a
current rises into its band without overshoot. Settling is now found from the vectors. The same was done for the
divider bench's frequency sweep (no FB edge above the divider's range) and the pump bench's hold settling (at fast
and hot the hold ends 14 to 17 mV from vref09, outside a fixed 10 mV band).

**Block benches on ideal bias.** The pump, divider, buffer and detector benches now take their bias from the bias
block, each pump copy from a block of its own. The pump bench's Icp·R1 is 2.906, 2.958 and 3.004 V at -40, 27 and
105 °C at tt, within 0.03 % of the spur bench. With the mean of up and down currents it would read 1.2 % low at
105 °C, because the up/down mismatch grows with temperature, so Icp·R1 uses the up current as the spur bench does.

## Crossings

`make crossings` ran the shortest bench of every block at four crossings: ss at 1.71 V and -40 °C, ff at 1.71 V
and 105 °C, ss at 1.71 V and -40 °C with passives low, and ff at 1.71 V and 105 °C with passives high. All 40 runs
finished clean and no block stopped working or missed a row (schematic, run before the compensation bias's last
change for comp_bias, capbank and vco). The spur bench gives -73.3 to -76.8 dBc there. What moved:

- **Pump charge at equal phase.** +4.0 and +4.1 fC a cycle at fast and hot (-54 and -64 ps of static offset in the
  spur bench, -7 ps at tt), -2.8 and -3.1 fC at slow and cold. An ideal replica buffer halves it at fast and hot,
  where the buffer sits 12.9 mV above vctrl against 3.9 mV at tt, and the up/down mismatch (3.1 % over the 410 ps
  reset overlap) gives most of the rest. The loop bench at ff, 1.71 V, 105 °C with passives high locked, with a
  worst offset of 130 ps over its last 20 cycles, but sat at -94 ps before its step and ended at -99 ps, moving 14
  ps over the last 10 cycles. Both parts turned out to be the one mismatch, and the pump's replica servo (above)
  removes it. Run again after the servo and the held start (loop bench, commit a078914, schematic), the crossing
  locks with a worst offset of 62 ps, ends at -54 ps and moves 1.0 ps over its last 10 cycles, with a step error of
  19.0 % and 14.2 mW. The spur bench reads -21 ps there, and the loop bench sat 22 to 34 ps below the spur bench at
  tt, ss_hot and ff_cold before the servo too, so a part of the loop's offset does not come from the pump's
  currents. Its cause is not found yet (pending row pump_offset_fast_hot).
- **Slow hold at slow and cold.** The hold transmission gate (standard threshold) has a dead zone at mid-rail at ss,
  -40 °C and 1.71 V: vctrl is 49 mV from vref09 after 4 µs and settles near 8 µs (1.9 µs at tt). The band search's
  final windows come about 45 µs after hold, so the search is not affected. LVT switches settle it within 4 µs and
  are not yet in the pump, because their leakage at fast and hot was not checked.
- **Divider range.** cml_div2 divides to 5.1 GHz at ss with passives low, against a highest tank frequency of
  4.61 GHz there.
- **coverage_low margin.** Band 31 at 0.35 V reads 3.868 GHz at ss with passives low, 32 MHz inside the 3.90 GHz
  limit (vco block bench).

## Capbank layout

**Bottom plates on the tank.** The schematic had outn on the met3 bottom plate of every bank MIM and outp on the
top plates, so the two tank nets could not be drawn alike, and a first drawing carried 299 fF of extracted
capacitance on outp against 375 fF on outn. Every bank MIM now has its top plate on the tank net and its bottom
plate on the switch's inner node, which changes nothing in simulation (the kit's MIM model is a capacitor in
series with the plate and via resistance). The cell is drawn as a mirror image about its centre line, with the
switches on that line, the MIMs on both sides and each tank bus on met5 over its top plates. Signoff's
extraction gives 279.51 fF on outp and on outn, equal to 0.001 fF, and 0.30 fF between them.

**Magic counts each MIM's plate overlap as wiring.** Extracted alone with the same capacitance-only commands, a
generator MIM of 26 by 26 µm gets 59.7 fF from its top plate to its bottom plate besides the device (4.4 % of the
model's 1369 fF), and one of 4.25 by 4.25 µm gets 1.95 fF (5.0 %). This is the met4 of the top-plate contact over
the met3 bottom plate at 84.03 aF/µm², which Magic's rules count because capm, the top plate itself, is not a
shield between them. In silicon capm lies between the two at the met4 potential, and the model's area and
perimeter terms already hold the plate's fringe. Of the 279.5 fF on each tank net, 239.5 fF is this overlap
(31 units and 3 couplers), about 21 fF is top plate to substrate that the bottom plate mostly shields, and about
19 fF is the buses and tabs. The benches simulate signoff's extraction as it is, so every extracted figure sees
the MIMs 4 to 5 % large, and the tank about 140 MHz low. The generator's contact coverage (ccov) would shrink the
overlap, but it adds top-plate resistance that neither the model nor a capacitance-only extraction holds, so it
is not used. Pending item mim_overlap_extraction keeps this open.

**Every finger an instance.** Magic's extraction writes each finger of the switches and each unit of the 28-unit
MOS capacitors as an instance of its own, 281 transistors where the schematic has 57, and the oscillator decks
took 2.2 times as long (the bank bench 24 CPU-minutes for 48 points at tt). `pllbench.reduce` merges transistors
of one model and size whose gate, bulk and source-drain pair are the same into one instance with m set to their
count and their junction areas averaged, which leaves the netlist's currents and charges unchanged. Signoff
checks the merged netlist against the schematic and against Magic's capacitance before it is simulated
(`extracted` in both configurations).

**Reruns on the extraction.** Every row was rerun on the extracted bank (sign-off run of a9bc21e, against the
schematic run of e536751). The tank runs about 140 MHz lower at 0.9 V, so the band nearest 4.0 GHz is 13 at tt,
9 at ss_hot and 16 at ff_cold, against 20, 15 and 24, and coverage, band step and reach fall with the frequency,
all inside their limits. Four rows moved by more than 10 %:

- Drift after trim, 3.4 to 2.7, 7.6 to 6.6 and 4.4 to 5.0 MHz. It is the curvature over temperature plus what
  is left of the linear part at the chosen code (7.4 MHz a code at tt). The codes are the same (6, 7, 5), and
  code-0 drift and MHz per code moved by under 3 %, so the small residual moved by under 1 MHz.
- Lock time at tt, 61.5 to 52.1 µs. The search now ends with bit 0 dropped (band 12 kept, 13 counted last and kept
  as the nearer), so no extra window on c + 1 is counted, and hold is released one window (8.8 µs) earlier. Lock
  follows the release by 2.1 µs, as before.
- step_agreement, 13.6 to 15.5 % at tt and 8.9 to 11.3 % at ff_cold (19.9 % at ss_hot, against 20.2). The 50 %
  rise sets the figure at every corner. The transistor loop on band 13 rises 0.3 ns slower than on band 20, and
  the model's rise is unchanged. The row is now met at every corner, with 0.13 % to spare at ss_hot.
- settle_error, 0.18 to 0.24, 0.28 to 0.36 and 0.04 to 0.15 MHz. The extraction adds about 9 fF to each bank
  unit's inner nodes, which recharge through their 75 kΩ bias resistors after a start or a band step. The goal
  of 0.5 MHz still holds.

The ramps were rerun on the refitted model: the filter capacitor stays within 0.878 to 0.960 V over every corner
(0.873 to 0.999 V on the schematic), with no unlock.

## CPU time of the transistor loop

The timed slice at ss_hot was taken as a whole loop bench run of 64 reference cycles (0.52 µs of simulated time
after the preset) with the schematic netlist. It took 17.3 CPU-minutes, preset search included, on one core of
this machine, with about 14 minutes in the loop itself, which is 27 CPU-minutes a simulated microsecond. The plan's
3.5 µs would take about 95 minutes a corner, over the 25-minute bound, so the bench does not run that long. From
a preset read late enough (80 ns after the kick), the loop settles within those 64 cycles at tt, with a worst
offset of 33 ps over the last 20 cycles, so the whole transistor loop stays the bench and the specification's
two-run form is not needed. `make slice CORNER=ss_hot` repeats the 0.5 µs measurement.

## CPU time of the sign-off

**The sign-off outgrew its hour.** With the settled readings, the model, the trim and logic benches and three
faults, the clean-clone run of `.ci/run` on commit 86945d9 took about 117 minutes on 8 cores: 66 minutes for the
rows, then 47 for the faults. The benches used 479 CPU-minutes in the rows alone. The vco bench took 28 to 31
CPU-minutes a corner and 12 a mismatch sample, the loop bench 42 (its transistor run with the whole model fitted
beside it), the model bench 31 and the trim bench 8.

**What was cut.** The transistor decks now use ngspice's KLU solver, which gives the same waveforms to 1e-7 and runs
the loop deck about a third faster and the oscillator decks an eighth. The benches' band search reads bands 18 to
22 in one run and widens from there, instead of reading the two end bands first. The loop bench fits its model on
the preset band at its own temperature from the nine-point sweep that also sets the preset, since the loop never
leaves that band, instead of repeating the model bench's whole fit. The model bench runs its five cold starts side
by side and its Kvco pair beside the pump and delay benches. Run alone at tt, the vco bench takes 17.9
CPU-minutes (10.2 wall), the model bench 27.8 (10.0 wall), the loop bench 20.5 (19.6 wall), and the spur and trim
benches 3.7 each.

**What still sets the length.** Signoff starts the benches in the order of the rows, so the vco jobs (three corners
and six samples) take all eight slots first, then the spur jobs, and the loop bench, whose transistor run is the
longest single run, starts 25 minutes in. Every run now starts at niceness 5 except the loop bench's own oscillator
and loop runs, so that the loop keeps its core once it starts. With every core busy the benches' CPU-minutes grow by about a third (the
vco bench 24 to 26 a corner). The clean-clone run of 453a3cf took 52 minutes for the rows and 18 for the
faults, 70 minutes in all. The faults run with two slots each, so the pump-mirror fault runs its three model
benches in two rounds. The sign-off is still over the 60 minutes asked (pending row ci_minutes).

**Third attempt: slots, one loop run, one off-code ramp.** On this machine, 1, 8, 16 and 24 copies of one 20 ns
oscillator deck run at once took 11.2, 13.1, 19.7 and 21.0 CPU-seconds each, so the benches' many workers, up to
32 runs on 8 cores, cost up to 60 % more CPU time than they gained. Every ngspice run of every bench now takes one of
eight machine-wide slots (file locks), and the loop bench's runs go ahead in the queue. The held start and the step
are one ngspice run: it pauses after the hold (`stop when`), finds FB's last edge, moves the reference onto it and
resumes, which saves the 164 ns start run of every corner. At tt it gives the same step to 0.2 % (13.56 against
13.36 %, final offset -30.9 ps in both, offset before the step -1.3 against -4.0 ps). The off-code ramp, a stretch
row, runs up only, since both temperature ends lie on it. The clean-clone run of e536751 took 49.7 minutes for the
rows (356 CPU-minutes) and 22.0 for the faults, 72 minutes in all. The vco bench fell to 21 to 23 CPU-minutes a
corner and the mismatch samples from 10 to 8, but with all eight slots busy the transistor loop took 24 to 28
CPU-minutes (18.4 beside one model bench), the loops start about 20 minutes in, and the pump-mirror fault's third
model bench ran alone for 12 minutes after the other two. After this third attempt the sign-off stays over its
hour and ci_minutes stays open with these figures. The trim bench now estimates the compensation path's jitter
at tt alone, where its row is held. With the drawn bank (clean-clone run of a9bc21e, the capbank configuration
beside the pll one) the rows took 51.9 minutes and the faults 23.3, 76 minutes in all; the merged extraction
keeps the oscillator benches at the schematic's speed, and the transistor loops took 26 to 33 CPU-minutes.

**Fourth attempt: rows longest bench first, one model bench for its fault, one bank sweep.** The locked rows now
stand with the transistor loop first, then the model, the noise bench and the oscillator, so signoff starts the
three loops at once; their urgent runs then took 12 to 14 minutes of wall time instead of 25 to 33. The pump-mirror
fault aims at the project row bandwidth_tt, the model's least bandwidth at tt alone, so it reruns one model bench
instead of three (it reads 0.68 MHz there, caught). The bank bench reads the band search's band and the 17 bands
around it, one sweep at every corner (26 oscillator points and 6.5 CPU-minutes at ff_cold alone, where it used to
sweep twice). Every bench's time-out is at least twice its worst wall time in CI, and `make test` prints each
bench's wall minutes beside its time-out. The clean-clone run of fe84fda, with an empty HOME, took 45.9 minutes on
8 cores in all: 39.0 for the pll rows, 6.6 for its faults, the capbank configuration beside them (its bank benches
4.4 to 9.3 minutes), and about 1.5 minutes for the build, the unit tests, the layout and its extraction. That
includes the noise bench and the flow, which were added at the same time. Both configurations ended SIGNOFF PASS,
and no bench took more than half its time-out. The aim of 45 minutes is missed by 0.9 minutes, so ci_minutes stays
open with this figure.

The budget, measured in that run (CPU-minutes as the benches count their ngspice runs; the logic bench's Icarus and
the flow's OpenROAD are not counted by their benches):

| Bench | Runs | CPU-minutes | Wall minutes a run |
|---|---|---|---|
| loop | 3 corners | 37.1 | 12.0 to 13.8 |
| model | 3 corners | 57.5 | 17.7 to 22.1 |
| noise | 3 corners | 36.5 | 14.0 to 17.1 |
| vco | 3 corners and 6 samples | 49.8 and 38.4 | 16.6 to 17.6, and 4.2 to 7.4 |
| spur | 3 corners and 6 samples | 12.0 and 20.8 | 5.1 to 5.6, and 3.4 to 3.9 |
| trim | 3 corners | 10.4 | 2.5 to 3.1 |
| logic | no corners | not counted (Icarus) | 1.7 |
| flow | no corners | not counted (3 cores; about 21 CPU-minutes run alone) | 6.0 |
| bank (capbank configuration) | 3 corners | 11.9 | 4.4 to 9.3 |
| fault pump_mirror (model at tt) | 1 | 18.2 | 6.5 |
| fault comp_sign (trim) | 3 corners | 9.4 | 2.0 to 2.6 |
| fault search_compare (logic) | 1 | not counted (Icarus) | 2.1 |
| fault bank_bit_layout (lvs) | 1 | seconds | seconds |

That is 274 CPU-minutes for the rows and 28 for the faults that the benches count, about 325 with the flow and
Icarus, or 41 minutes on 8 cores with perfect packing. A machine three times slower would need about 140 minutes,
so the CI would not land there. The longest chain on this machine, a transistor loop and then the fault's model
bench, takes about 20 minutes.

**The sign-off grew again.** The clean-clone run of 03c8212 took 68.0 minutes on 8 cores (57.6 for the pll rows and
9.8 for its faults, both configurations SIGNOFF PASS, every bench under half its time-out), with a loop bench on
another clone running beside it for its first 17 minutes. The rows used 412 CPU-minutes against 274. The model
bench went from 18 to 19 to 26 to 30 CPU-minutes a corner: its clocks now land a point past every edge (10 to 30 %
more time points in the ramps), the pump's pulse deck adds about 1.7, the logic's failure cases 1.5, and its
oscillator runs carry the quadrature buffer (about 12 % more each, 13.6 against 9.2 CPU-minutes at tt). The loop
bench went from 11 to 13 to 20 to 25 (the same buffer, the FB buffer and the pulse deck in its model fit), the vco
bench from 15 to 17 to 20 to 24, and the quadrature bench adds 23 CPU-minutes with its samples. The pump-mirror
fault's model bench alone took 25 CPU-minutes. A stand-in for the Q buffer's input in the oscillator fixture, a
pulse deck measured once per corner instead of in both the model and loop benches, and a cheaper form of the
edge-bounded clocks are the next cuts; none is made yet, so ci_minutes stays open.

**Back under 60 minutes.** The clean-clone run of eb295d1 took 54.2 minutes on 8 cores with nothing else on the
machine (45.4 for the pll rows, 8.2 for its faults, both configurations SIGNOFF PASS, 37 of 37 rows and 3 of 3 faults,
every bench under half its time-out); the rows used 337 CPU-minutes against 412. Four changes made it, none of which
moves a figure beyond the stand-in's own hundredths of a MHz:

- The clock buffers' input stand-in in every run that reads the tank alone (section Oscillator settling): the vco
  bench went from 20 to 24 to 15 to 17 CPU-minutes a corner and from 8.1 to 9.0 to 6.2 to 6.5 a mismatch sample, the
  model bench's oscillator runs from 11.8 to 13.5 to 8.9 to 9.2, the trim bench from 4.4 to 4.9 to 3.2 to 3.6.
- A .save card on every transient deck (decks.save_card), so that ngspice keeps only what the bench writes: an
  oscillator staircase held 170 MB instead of 446 MB and took 4 to 11 % less CPU time, with the same readings to every
  digit.
- The noise bench's loop model no longer runs the pump's pulse deck, whose onsets only the model's transient uses:
  its model fit went from 3.2 to 0.7 CPU-minutes at tt (run beside six other benches, then alone).
- The pump's static sweep, its node capacitance and its pulse deck (one run a temperature) run side by side, and in
  the model bench they start with the oscillator runs. This moves wall time, not CPU time: the pump-mirror fault's
  model bench took 8.1 minutes against 9.6, and the faults 8.2 against 9.8.

The pulse deck still runs in both the model and the loop bench at each corner (about 2.5 CPU-minutes each), since
each bench runs the block simulations that it needs. The changed benches at tt were run side by side before the
sign-off (runs cut1 to cut3) and printed the same figures as the sign-off of 03c8212, but for two figures that sit on
a search's edge (section Loop model). ci_minutes stays open against its aim of 45 minutes.

**A slower machine.** The clean-clone run of fe2562d (run ci6, an empty HOME, CI=true) met a machine with the
same 8 processors that does about a third of the earlier machines' work when all eight are busy. It took 158
minutes in all, 141 for the pll rows (928 CPU-minutes against 337) and 16 for the faults, which were all caught. The loop bench, which that commit changes by 12 CPU-seconds a corner, took 51.9, 55.9 and
64.6 CPU-minutes at tt, ss_hot and ff_cold against 18.3, 17.9 and 22.4 on eb295d1, and the model bench 60.1,
54.4 and 59.9 against 23.0, 22.3 and 26.1. Alone on the same machine, the loop bench of eb295d1 took 35.3
CPU-minutes at ss_hot, twice the old machine's figure with every core busy. The noise bench at ss_hot ran past its
60-minute time-out (58.4 minutes at tt), so the jitter row was not measured there and the run failed. Every other
figure equals the eb295d1 run's to its printed digits, except step_agreement, which the converged step moves. A
separate noise bench run of fe2562d at ss_hot gives jitter 1.065 ps, as before. The time-outs of the loop, model,
noise and vco benches are now 120, 150, 150 and 120 minutes, twice the worst wall time of that run (58.3, 70.8,
over 60 and 58.5 minutes). No bench was shortened, so on such a machine CI needs about 2.5 hours, past the 120
minutes in which it lands. ci_minutes stays open.

**Sixth attempt: shared runs and comp_bias held.** On the slower machine CI could not land, so the sign-off's
CPU time had to fall by a third or more without moving a figure beyond its settled reading. Two changes made it.

- Several benches simulated the same decks at a corner: the band search in five (loop, noise, spur, trim and
  quadrature), the preset band's sweep in three (loop, noise and model), the trim readouts in three (vco, trim and
  model), and the pump's pulse, delay, pump and node decks in two or three. Matched by their cards, these repeats took
  157 of the 776 CPU-minutes that the run of fe2562d timed run by run. `make signoff` now names a folder of shared
  runs (build/shared_runs, emptied at every sign-off), and a bench takes a kept run where its deck has the same
  cards (data file names aside), the same header text, the same subcircuits reached from its instances, and the same
  ngspice start-up file and version (pllbench/shared_runs.py). A deck that reads or writes any other file is never
  shared. Faults share the same way, so a patch moves the key of every deck that reaches the patched cell. The
  pump-mirror patch is in the bias block, which every oscillator run reaches, so that fault's model bench reran all
  of its decks. The trim bench now reads its trim over the vco bench's 50 to 56 ns instead of 44 to 50 ns, so that
  its four readouts are the vco and model benches' decks. slope_step moved from 7.392, 8.235 and 6.328 MHz to
  7.390, 8.189 and 6.327 MHz, and now equals the vco bench's mhz_per_slope_code.
- comp_bias is held in every oscillator staircase (section Oscillator settling), 37 to 45 % less CPU time a run.

The clean-clone run of 08297bf (run ci7, an empty HOME, CI=true, the same slower machine as ci6) took 101.6 minutes
against 158: 89.3 for the pll rows, 11.0 for its faults, and about 2 for the build, the unit tests, the layout and
its extraction, with the capbank configuration beside them. Both configurations ended SIGNOFF PASS, with 37 of 37
rows, 11 of 11 goals and every fault caught, and no bench took over half its time-out. The rows used 648
CPU-minutes against 928, and the faults 54 against 81. Of the 564 ngspice runs of the rows, 137 were taken from
another bench. The vco bench fell from 47 to 51 to 33 to 40 CPU-minutes a corner and from 18 to 22 to 13 to 14 a
mismatch sample, the model bench from 54 to 60 to 38 to 42, the spur bench from 12 to 14 to 6 to 6.5 a corner and
from 9 to 11 to 7 to 9 a sample, the trim bench from 10 to 12 to 3 at tt and to nothing at ss_hot and ff_cold, whose
runs were all taken, and the quadrature bench from 5 to 9 to 2 to 3. The loop bench, whose transistor loop keeps
the whole comp_bias, took 38 to 53. Its transistor run, the longest single run, now sets the first 50 minutes, and
the flow (12.7 minutes, started 76 minutes in) ended the rows. At the corners the oscillator figures moved by at
most 0.006 MHz and the other figures in their third or fourth digit (`scripts/compare_runs.py` on the spec folders
of ci6 and ci7), except slope_step at ss_hot (above) and step_agreement at ff_cold, 12.89 to 12.64 %, through the
preset sweep that the loop's model is fitted to. On
the earlier machine, where eb295d1's run took 54.2 minutes, the same change would bring CI to about 35 minutes; no
run there was made. ci_minutes stays open against its aim of 45 minutes on the slower machine.

In a mismatch sample the held staircases draw the held devices' mismatch afresh. ngspice draws each instance's
mismatch in netlist order, so the bias block, the core, the bank and the varactor, which come before comp_bias,
keep their draws (an operating point of tt_sample_1 reads the same tank and bias voltages to ten digits held and
whole), while the follower, the sink and cml_div2 after them take other draws from the same distribution. vcomp then
sat 2.8 mV apart in that sample. Each sample's staircases are one consistent die, as the spur deck's devices, which
come in another order, always were; it is a different die in those devices from the same sample's whole-oscillator
runs. The mismatch rows moved within their spreads: band_step_mismatch from 18.54 to 18.89 MHz to 18.47 to 18.63
MHz, drift_mismatch from 0.66 to 2.77 MHz to 0.78 to 2.81 MHz, and ref_spur_mismatch from -104.3 to -80.9 dBc to
-105.2 to -80.4 dBc.

**Seventh attempt: every bench its own, every block whole.** Runs taken from another bench and a held part of
comp_bias gave figures that no bench of their own had made, so both are gone: every bench runs each deck that its
figures need, and every oscillator deck simulates the whole comp_bias. The cut comes from structure instead, one
lever at a time, each measured on this machine, whose reference run (one 56 ns oscillator deck at tt, run alone,
`scripts/reference_run.py`) takes 17.8 CPU-seconds.

- The vco bench reads the I/Q skew from one run of the oscillator with both buffers on its own 4.0 GHz band, and
  the trim rows from its own readouts, so the quadrature bench and its nine band searches are gone, and the trim
  bench runs at tt alone, for comp_jitter and the compensation-sign fault (row slope_step_tt). Its runs at ss_hot
  and ff_cold and their two fault reruns took about 2.5 CPU-minutes each.
- A mismatch sample reads bands 7 to 19 and widens 3 bands at a time until they span 3.90 to 4.10 GHz, instead of
  bands 5 to 20 with a fall-back to all 32.
- reltol 1e-3 against 1e-4 on one 15-point staircase at tt (`scripts/reltol_study.py`, schematic cells, run
  reltol_study) saved 4.4 % of the CPU time and moved the frequency by up to 0.15 MHz, ten times a tenth of
  settle_error's margin at ss_hot (0.014 MHz), so it is not kept. The transistor loop was not tried, since a tenth of
  step_agreement's margin at ss_hot is 0.03 %.
- A comp_bias of 29 MOSFETs took the reference run from 18.8 to 14.6 CPU-seconds and the rows from 314.6 to 264.7
  CPU-minutes (run ci8, 45.3 minutes), but is held back (section Compensation bias).
- The spur bench runs 4000 ns instead of 1500 ns, since its figure had not settled (section Detector and pump),
  about 24 CPU-minutes more over its three corners and six samples.

The clean-clone run of 96ca96d (run ci9, an empty HOME, CI=true) took 52.7 minutes on 8 cores, with both
configurations SIGNOFF PASS, 38 of 38 rows, 12 of 12 goals and every fault caught, and every bench under half its
time-out. Its budget, from CI's bench minutes (the logic bench's Icarus and the flow's OpenROAD are not counted by
their benches):

| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point |
|---|---|---|---|---|
| model | 3 corners | 93 | 67.3 | 21.5 to 22.2 |
| loop | 3 corners | 35 | 50.3 | 14.7 to 18.3 |
| vco | 3 corners | 75 | 44.6 | 14.3 to 16.3 |
| vco | 6 mismatch samples | 76 | 36.7 | 3.6 to 7.9 |
| spur | 3 corners | 14 | 22.0 | 8.0 to 8.7 |
| spur | 6 mismatch samples | 18 | 41.5 | 6.5 to 7.4 |
| noise | 3 corners | 65 | 36.4 | 14.7 to 19.0 |
| trim | tt | 9 | 3.5 | 2.5 |
| bank (capbank configuration) | 3 corners | 11 | 12.3 | 7.3 to 13.2 |
| logic | no corners | Icarus, not counted | | 2.1 |
| flow | no corners | OpenROAD, not counted | | 6.0 |
| fault comp_sign (trim at tt) | 1 | 9 | 3.3 | 2.3 |
| fault pump_mirror (model at tt) | 1 | 31 | 24.6 | 7.5 |
| fault search_compare (logic) | 1 | Icarus, not counted | | 2.3 |

That is 314.6 CPU-minutes for the rows and 27.8 for the faults. The slower machine was not met in this work. On it,
the clean-clone run of fe2562d, with every bench its own and comp_bias whole as here, took 51.9 to 64.6
CPU-minutes a corner for the loop bench and 54.4 to 60.1 for the model bench, against 15.6 to 18.7 and 21.1 to 24.4
here, so it runs these benches 2.5 to 3.5 times slower with every core busy. At three times, this tree needs about
1,000 CPU-minutes there, about 150 minutes on 8 cores, past the landing's 120 minutes and far past the aim of 60.
The aim needs the rows and faults within about 140 CPU-minutes on this machine, less than half of today's. The
levers left are the clock buffers' skew spread, so that the smaller comp_bias can come in (about 50 CPU-minutes),
and the benches' repeated decks that their own rows need: the band search in four benches and the preset band's
sweep in three (about 0.8 and 1.4 CPU-minutes a bench and corner), the model's three 1 ms ramps (6.6 a corner), and the
spur's mismatch samples (6 to 7 each). ci_minutes stays open with these figures.

Against the run of 08297bf, whose figures come from the README of 8c630ca, no row moved by more than a tenth of
the margin that it had (`scripts/compare_runs.py`). The spur rows moved the most, by the longer run (-100.6 to
-102.5 dBc at tt, -103.2 to -101.6 dBc at ss_hot). The mismatch rows of the vco bench moved within their spreads,
because the held staircases had drawn other mismatch for the devices after comp_bias.

| Row | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now | samples before | samples now |
|---|---|---|---|---|---|---|---|---|
| lock_typical | 1 | 1 |  |  |  |  |  |  |
| loop_lock | 1 | 1 | 1 | 1 | 1 | 1 |  |  |
| step_agreement | 15.91 | 15.91 | 19.72 | 19.73 | 12.64 | 12.89 |  |  |
| power | 20.28 | 20.28 |  |  |  |  |  |  |
| ramp_vctrl_low | 0.8835 | 0.8836 | 0.8781 | 0.8781 | 0.9327 | 0.9327 |  |  |
| ramp_vctrl_high | 0.8961 | 0.8961 | 0.8864 | 0.8864 | 0.9614 | 0.9614 |  |  |
| ramp_unlocks | 0 | 0 | 0 | 0 | 0 | 0 |  |  |
| lock_time | 61.3 | 61.3 | 61.25 | 61.25 | 61.33 | 61.35 |  |  |
| bandwidth_low | 2.034 | 2.034 | 2.092 | 2.092 | 2.023 | 2.023 |  |  |
| bandwidth_high | 2.15 | 2.15 | 2.141 | 2.141 | 2.156 | 2.157 |  |  |
| phase_margin | 54.28 | 54.28 | 51.88 | 51.88 | 55.97 | 55.96 |  |  |
| ramp_offcode | 0.5114 | 0.5114 | 0.497 | 0.497 | 0.4655 | 0.4654 |  |  |
| jitter | 0.8454 | 0.8454 | 1.065 | 1.065 | 0.6698 | 0.6699 |  |  |
| coverage_low | 3.657 | 3.657 | 3.534 | 3.534 | 3.738 | 3.738 |  |  |
| coverage_high | 4.345 | 4.345 | 4.31 | 4.31 | 4.358 | 4.358 |  |  |
| band_step | 18.68 | 18.68 | 22.93 | 22.93 | 15.89 | 15.89 |  |  |
| band_step_mismatch |  |  |  |  |  |  | 18.47 to 18.63 | 18.56 to 18.85 |
| tune_up | 67.21 | 67.21 | 64.04 | 64.04 | 68.9 | 68.9 |  |  |
| tune_down | 67.49 | 67.49 | 68.44 | 68.44 | 65.24 | 65.24 |  |  |
| drift | 2.67 | 2.668 | 6.482 | 6.482 | 4.739 | 4.733 |  |  |
| drift_mismatch |  |  |  |  |  |  | 0.7768 to 2.812 | 0.6593 to 2.766 |
| drift_uncompensated | 43.62 | 43.62 | 57.87 | 57.87 | 33.44 | 33.44 |  |  |
| ref_spur | -100.6 | -102.5 | -103.2 | -101.6 | -85.33 | -85.18 |  |  |
| ref_spur_mismatch |  |  |  |  |  |  | -105.2 to -80.35 | -106.1 to -80.97 |
| logic_failures | 0 | 0 |  |  |  |  |  |  |
| logic_reset | 0 | 0 |  |  |  |  |  |  |
| route_violations | 0 | 0 |  |  |  |  |  |  |
| antenna_violations | 0 | 0 |  |  |  |  |  |  |
| setup_slack | 0.5095 | 0.5095 |  |  |  |  |  |  |
| hold_slack | 0.1512 | 0.1512 |  |  |  |  |  |  |
| settle_error | 0.2358 | 0.2362 | 0.3587 | 0.3579 | 0.1562 | 0.1565 |  |  |
| trim_acts | 0 | 0 | 0 | 0 | 0 | 0 |  |  |
| slope_step | 7.39 | 7.39 | 8.189 | 8.189 | 6.327 | 6.327 |  |  |
| slope_step_tt |  | 7.39 |  |  |  |  |  |  |
| comp_jitter | 0.08926 | 0.08926 |  |  |  |  |  |  |
| bandwidth_tt | 2.034 | 2.034 |  |  |  |  |  |  |
| ramp_loss_flagged | 1 | 1 | 1 | 1 | 1 | 1 |  |  |
| logic_cases_model | 0 | 0 | 0 | 0 | 0 | 0 |  |  |
| iq_skew | 0.0004573 | 0.0004573 | 0.002965 | 0.002965 | 0.009943 | 0.009943 |  |  |
| iq_skew_mismatch |  |  |  |  |  |  | -0.9734 to 1.563 | -0.9734 to 1.563 |
| trim_code |  | 6 |  | 7 |  | 5 |  |  |

`*`: moved by more than 10% of the margin that the row had.
rows moved by more than a tenth of their margin: none

**Eighth attempt: the spur deck's step and the loop's pulses.** Two levers were kept, each measured on one bench
at one corner first.

- The spur deck bounded its time step at 20 ps over its 4000 ns, so that ngspice took about 223,000 points. At a
  100 ps bound the truncation error still sets the step near every edge, and the deck takes about 90,000 points and
  58 % less CPU time. On the same deck the spur read -102.55 against -102.24 dBc at tt and -85.10 against
  -84.95 dBc at ff_cold (runs spurstep and spurstep_ff, schematic cells), and the bench at tt read -102.19 dBc in
  3.5 CPU-minutes against 6.6 (run spur_tt_step100). A tenth of the row's margin is 4.5 dB. In the sign-off run
  below the spur moved from -102.5, -101.6 and -85.2 dBc to -102.2, -100.2 and -85.5 dBc, and its change over the
  last 1000 ns (ref_spur_settle_db) is +0.25, +0.74 and -0.06 dB, where at 20 ps it was under 0.4 dB at every
  corner. `make spur-settling` now runs the same 100 ps bound; its recorded table (section Detector and pump) was
  made at 20 ps.
- The loop bench fits its model to the pump's short pulses at its own temperature alone, since its loop never leaves
  that temperature. Two of its three pulse runs (about 35 CPU-seconds each) are gone at every corner. The loop bench
  at ss_hot printed every figure of run ci9 to its last digit, step_error_pct 19.7279 % (run loop_ss_hot_pulses).
  A pump fit from one temperature keeps no temperature terms (tests/test_model.py).

Three levers were tried and not kept. reltol 1e-3 against 1e-4 on the model's 1 ms ramp at tt took 3.5 % fewer
time points and moved its lowest vctrl by 0.1 mV (run rampsteps), since the ramp's points are set by the detector's
and pump's edges, about 32 a reference cycle. The logic flow at 25 % core utilisation instead of 40 % routes without
the router's stubborn-tile pass and antenna reroute and takes about 430 against 710 to 860 CPU-seconds (runs under
/work/runs/flowcut, outside the project), but its core grows from 64,348 to 102,473 µm², a cost in area that the
sign-off's minutes do not justify; it is not merged. The I/Q skew study above found the spread larger than
thought (1.46 ps), so the 29-MOSFET comp_bias stays held back. The noise bench's ISF as one kicked run at a 2.5 ps step, each kick read against
the same run's 20 ns quiet stretch before the kicks instead of a separate unkicked run, took the bench from 9.6 to 6.9
CPU-minutes at tt and from 12.5 to 7.2 at ss_hot, with L(1 MHz) within 0.022 dB, isf_rms within 0.28 % and jitter
within 0.0001 ps (runs base_tt, final_tt, base_ss_hot and final_ss_hot under /work/runs/noisecut, outside the
project, schematic cells with the extracted capbank). It came too late for run ci10 and was merged after it. One
staircase for the eight offset runs was rejected: after a vcomp or tail step the tank was still moving 0.3 to 1.5 MHz
24 ns later, and the gains moved by up to 74 %.

The clean-clone run of 1bb621f (run ci10, an empty HOME, CI=true, with a study running beside it for most of its
time) took 51.7 minutes on 8 cores of a machine whose reference run takes 16.4 CPU-seconds. Both configurations
ended SIGNOFF PASS, with 38 of 38 rows, 12 of 12 goals and every fault caught, and every bench under half its
time-out. Its budget, from CI's bench minutes:

| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point |
|---|---|---|---|---|
| model | 3 corners | 93 | 61.0 | 25.2 to 26.8 |
| loop | 3 corners | 29 | 39.4 | 14.5 to 15.7 |
| vco | 3 corners | 75 | 40.0 | 16.0 to 19.2 |
| vco | 6 mismatch samples | 76 | 33.5 | 3.2 to 6.7 |
| noise | 3 corners | 65 | 32.4 | 16.9 to 25.0 |
| spur | 3 corners | 14 | 12.4 | 4.5 to 5.3 |
| spur | 6 mismatch samples | 18 | 23.0 | 3.8 to 4.5 |
| trim | tt | 9 | 3.2 | 2.2 |
| bank (capbank configuration) | 3 corners | 11 | 10.2 | 10.4 to 14.7 |
| logic | no corners | Icarus, not counted | | 1.8 |
| flow | no corners | OpenROAD, not counted | | 5.5 |
| fault comp_sign (trim at tt) | 1 | 9 | 3.0 | 2.1 |
| fault pump_mirror (model at tt) | 1 | 31 | 21.2 | 6.4 |
| fault search_compare (logic) | 1 | Icarus, not counted | | 2.1 |

That is 255.1 CPU-minutes for the rows and 24.1 for the faults. Scaled to run ci9's machine by the reference runs
(17.8 against 16.4 CPU-seconds) it is about 303 CPU-minutes against 342, so the two levers cut about 11 %. At the
slower machine's 2.5 to 3.5 times, this tree needs about 130 minutes there, against the aim of 60 and past the 90
asked. Against the README of 8c630ca no row moved by more than a tenth of its margin (`scripts/compare_runs.py`);
the spur rows moved the most, as above. ci_minutes stays open.

**Ninth attempt: the noise bench's repeated start-ups.** The noise bench spent about 4.5 of its 10 CPU-minutes a
corner on its impulse-sensitivity transients, a run without kicks and an identical run with them, each a fresh
start of about 90 ns at a 1.25 ps step. Four levers were tried at tt, one at a time, on the schematic cells with the
extracted capbank (run folders under `/work/runs/noisecut`). CPU seconds are those of the changed runs. The machine
was shared with other work, so the unchanged runs varied by up to 20 % between runs.

| Lever | Runs before | Runs after | CPU seconds before | CPU seconds after | l_free_1mhz (dBc/Hz) | isf_rms | jitter (ps) | Kept |
|---|---|---|---|---|---|---|---|---|
| None (base_tt) | | | | | -102.017 | 0.80868 | 0.84539 | |
| Kicks read against the run's own quiet stretch (lever1_tt) | isf_reference, isf_kicked | isf_kicked | 240 | 136 | -102.002 | 0.81083 | 0.84572 | yes |
| ISF step 2.5 ps instead of 1.25 ps (step25_tt) | isf_reference, isf_kicked | the same | 240 | 134 | -102.013 | 0.80893 | 0.84546 | yes |
| One staircase for the eight offset runs (lever3_offsets) | offset_0 to offset_7 | offsets | 160 | 89 | | | | no |
| Both kept levers, 20 ns quiet stretch (final_tt) | isf_reference, isf_kicked | isf_kicked | 240 | 76 | -102.015 | 0.80947 | 0.84543 | |

The kick run now starts afresh, runs free from 50 ns for 20 ns, and pauses 0.3 ns before its first slot. At the
pause it reads its own period and swing, sets the kick current to 1 % of q_max and places the kicks on the same
target phases as before, then runs on. Each kick's phase step is read against straight lines through the rising
and falling crossings of the last 5 ns before the first slot. ngspice follows a PWL's corners as breakpoints only
from one corner to the next, so an altered PWL gets none, and the kicks then fell between time points. The kick
source therefore carries a corner 0.1 ns after the pause, from which ngspice follows the new corners. Without it the
kicks read at 2.5 ps differed from those at 1.25 ps by 0.06 in Γ (rms), and with it by 0.006.

The carrier still drifts after 50 ns (68 kHz from 50 to 90 ns at tt), and that drift adds nearly the same phase to
every step. Such a constant in Γ barely reaches L(f), because each source's current into the held tank averages to
nearly nothing over a cycle, but it raises isf_rms. With a 10 ns quiet stretch isf_rms rose 0.34 % at tt and
1.01 % at ss_hot (run both2_ss_hot), past the 1 % that later work relies on. Read against an unkicked run of the
same deck (folder `ssh`), a quiet stretch of 10, 15, 20 and 30 ns gives +0.99, +0.52, +0.29 and +0.10 % at ss_hot,
so the bench runs free for 20 ns. The kick run is then 110.6 ns instead of two runs of 90.6 ns.

The offset staircase (56 ns, then 24 ns a run) is not kept. A vcomp offset step of 20 mV still moved the tank by
0.3 to 0.8 MHz within the last 6 ns of its 24 ns stay, and the tail's step by up to 1.5 MHz, so gain_vcomp moved
from -0.477 to -0.446 MHz/mV and the varactor and bank gains by up to 74 %. Any order of the plan flips four nodes a
step and vcomp at least once, so stays long enough to settle would leave little of the saving. The search and the
preset sweep are the only other start-ups that one run could share, and the preset's band is known only after the
search, so they stay apart.

At ss_hot the whole bench took 12.5 CPU-minutes before (base_ss_hot) and 7.2 after (final_ss_hot), and
at tt 9.6 before (base_tt) and 6.9 after (final_tt), counting the runs of the bench and of its ISF. The ISF part fell
from 308 to 92 CPU-seconds at ss_hot and from 273 to 109 at tt. At ss_hot l_free_1mhz moved from -107.492 to
-107.470 dBc/Hz, isf_rms from 0.71992 to 0.72197 (+0.28 %) and the jitter row from 1.0647 to 1.0648 ps, against a
tenth of its margin of 0.0435 ps.

The 29-MOSFET comp_bias was tried again with mult on every multi-finger device and with a larger clock buffer
(section Quadrature output). With mult alone its six samples read up to +2.75 ps of I/Q skew, and with the larger
buffer -0.80 to +1.42 ps, but the tank then reads 0.09 to 1.09 MHz apart behind the buffers and behind their
stand-in, so neither came in.

Adding mult broke the pump-mirror fault: its patch's context lines named the mirror without mult, so it no longer
applied, which only the sign-off's fault stage would have shown. The patch now follows the cell, and a unit test
(tests/test_faults.py) checks with `git apply --check` that every configured fault patch applies to the tree.

A fresh oscillator start was studied for a shorter first stay (scripts outside the project, run folders under
/work/runs/startup, tt, band 13 at 0.9 V, schematic cells with the extracted bank). The kick brings the swing to its
final 2.24 V within 4 ns, but the frequency still reads -22.9, -7.6, -2.6, -0.95, -0.36 and -0.14 MHz off its
100 to 110 ns value at 4, 12, 20, 28, 36 and 44 ns, and -0.065 MHz over 52 to 56 ns, a time constant of 8 to 9 ns.
The nodes that move most are the varactor's gate and ladder taps (tap3 28 mV above its bias at 10 ns, 4 mV at 30 ns),
cml_div2's clock bias and the bank's switch nodes: as the swing grows, each nonlinear capacitor's mean charge moves,
and the difference drains through the bias resistors. Their final mean voltages equal the operating point's, so
initial conditions on those nodes, taken from the late part of the same run, changed no reading (runs ic_div,
ic_bank and ic_var). The 56 ns first stay is therefore the varactor's own bias settling, and it stays.

The clean-clone run of 69c2826 (run ci11, an empty HOME, CI=true, nothing else on the machine) took 46.2 minutes on
8 cores of a machine whose reference run takes 16.4 CPU-seconds. Both configurations ended SIGNOFF PASS, with 38 of
38 rows, 12 of 12 goals and every fault caught, and every bench under half its time-out. Its budget, from CI's bench
minutes:

| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point |
|---|---|---|---|---|
| model | 3 corners | 93 | 61.7 | 17.5 to 18.4 |
| loop | 3 corners | 29 | 39.1 | 12.0 to 15.4 |
| vco | 3 corners | 75 | 43.5 | 14.3 to 16.2 |
| vco | 6 mismatch samples | 77 | 37.4 | 4.8 to 7.9 |
| noise | 3 corners | 62 | 25.5 | 11.1 to 15.4 |
| spur | 3 corners | 14 | 13.7 | 5.4 to 5.7 |
| spur | 6 mismatch samples | 18 | 25.5 | 4.3 to 4.8 |
| trim | tt | 9 | 3.5 | 2.5 |
| bank (capbank configuration) | 3 corners | 11 | 10.0 | 3.5 to 8.6 |
| logic | no corners | Icarus, not counted | | 2.0 |
| flow | no corners | OpenROAD, not counted | | 6.4 |
| fault comp_sign (trim at tt) | 1 | 9 | 4.0 | 2.7 |
| fault pump_mirror (model at tt) | 1 | 31 | 25.2 | 7.5 |
| fault search_compare (logic) | 1 | Icarus, not counted | | 2.8 |

That is 260.0 CPU-minutes for the rows and 29.2 for the faults. The noise bench fell from 32.4 to 25.5 CPU-minutes,
but the vco, spur and trim benches took 9 to 12 % more than in run ci10 and the two faults 19 and 33 % more, on the
same machine with the same reference run, while the model, loop and bank benches stayed within 2 %, so the whole
moved from 279.2 to 289.2. Between the two runs the benches other than the noise bench changed only by mult,
which moves no nominal figure. At the slower machine's 2.5 to 3.5 times this tree still needs about 120 to 130
minutes there. Against run ci10 the figures at the corners are the same to their printed digits, but for the jitter
at ff_cold (0.6699 to 0.6687 ps). The mismatch rows moved with mult: ref_spur_mismatch from -108.9 to -80.9 dBc to
-102.0 to -86.5 dBc, iq_skew_mismatch from -0.97 to +1.56 ps to -0.21 to +1.57 ps, drift_mismatch from 0.66 to 2.77
MHz to 0.72 to 3.89 MHz and band_step_mismatch from 18.56 to 18.85 MHz to 18.59 to 18.82 MHz
(`scripts/compare_runs.py` on the spec folders of ci10 and ci11). ci_minutes stays open.

**Tenth attempt: a yardstick, the smaller comp_bias and a short fault bench.** A single reference deck of today's
cells moved with the design and, run alone, named a machine only within a fifth, so the machine is now named by a
frozen yardstick: the 56 ns oscillator deck at tt with the cells and deck builder of 56d298b
(`scripts/yardstick.spice`, written by `scripts/yardstick.py write`), run as eight copies at once before the
sign-off. A sign-off's cost is its rows' and faults' CPU seconds over the copies' median, in loaded reference runs,
and `make test` ends with the budget table below. The aim is 620 loaded reference runs, about 30 minutes of CI on
the faster machine of this kind and about 100 on the slower one. Three levers were taken.

- The 29-MOSFET comp_bias is in the tree (section Compensation bias). Run in turn on one machine, the vco bench at tt
  took 12.8 CPU-minutes with it against 15.8 with the 66-MOSFET block.
- The pump-mirror fault reruns the preset bench (section Loop model) instead of the model bench at tt, 2.0
  CPU-minutes against 25.2 in run ci11.
- A mismatch sample already runs only what its rows need: the vco bench's sample skips the varactor's ends, the
  settle check, the uncompensated and bare drift and the outer bands' drift, and the spur bench's sample skips the
  pump deck. Nothing more was cut there.

Each deck once a corner was not taken further. The band search and the preset band's sweep repeat only in benches
that hold locked rows of their own (loop, model, noise, vco and spur), each of which must run the decks that its
figures need, so one bench cannot run them for the others.

The clean-clone run of a2d970e (run ci12, an empty HOME, CI=true, nothing else on the machine) took 45.6 minutes
on 8 cores. Both configurations ended as expected: capbank SIGNOFF PASS, and pll SIGNOFF OPEN with every fault caught
and every row met but iq_skew_mismatch, which stands on the pending list (section Compensation bias), and every
bench under half its time-out. The yardstick's eight copies read 19.36 to 25.05 CPU seconds, median 20.81. The rows
used 287.5 CPU-minutes and the faults 5.3, which is 829 and 15 loaded reference runs, 844 in all against the aim
of 620. Its budget, printed by `scripts/bench_minutes.py` in that run (the logic bench's Icarus and the flow's
OpenROAD are not counted by their benches):

| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point | Loaded reference runs |
|---|---|---|---|---|---|
| capbank bank | 3 corners | 11 | 11.7 | 5.8 to 10.9 | 34 |
| pll flow | 1 corner | 0 | 0.0 | 6.8 | 0 |
| pll logic | 1 corner | 0 | 0.0 | 2.0 | 0 |
| pll loop | 3 corners | 29 | 52.6 | 16.0 to 19.4 | 152 |
| pll model | 3 corners | 93 | 72.7 | 19.4 to 22.9 | 210 |
| pll noise | 3 corners | 62 | 26.2 | 12.0 to 18.9 | 75 |
| pll preset | 1 corner | 5 | 1.7 | 1.3 | 5 |
| pll spur | 3 corners | 14 | 14.3 | 5.3 to 6.0 | 41 |
| pll spur | 6 mismatch samples | 18 | 25.2 | 4.2 to 4.6 | 73 |
| pll trim | 1 corner | 9 | 3.0 | 2.1 | 9 |
| pll vco | 3 corners | 75 | 43.1 | 12.9 to 15.7 | 124 |
| pll vco | 6 mismatch samples | 78 | 37.0 | 4.2 to 8.0 | 107 |
| pll comp_sign trim | 1 corner | 9 | 3.2 | 2.1 | 9 |
| pll pump_mirror preset | 1 corner | 5 | 2.0 | 1.5 | 6 |
| pll search_compare logic | 1 corner | 0 | 0.0 | 2.5 | 0 |

The review put 56d298b at about 950 loaded reference runs (its clean-clone run on a machine between the two kinds,
with eight copies of the old reference deck read there), so the three levers cut about 11 %, not a third. The faults
fell from 29.2 to 5.3 CPU-minutes, but the rows took more CPU time on this machine than in run ci11 (287.5 against
260.0), whose machine had no yardstick, so the two runs' minutes cannot be compared directly. Where the rest goes, at
tt in this run: the model bench's three 1 ms ramps took 456 CPU seconds of its 1,410 (about 27 CPU-minutes over
the three corners, the stretch ramp at the off code a third of it), its nine-voltage sweeps at three temperatures
262 and the bank 91. The transistor loop's own run took 745 of the loop bench's 977 and is the floor of the wall
time. A vco sample's 13 runs took 6 CPU-minutes, 30 seconds of it a widening run for bands 20 to 22, and a spur
sample's 4000 ns deck 166 of its 253 seconds. ci_minutes stays open with these figures, as the first of the
recorded attempts against 620 loaded reference runs. The next levers are the model's ramps, the sample window of
the vco bench and the spur deck's length, which its settling table (section Detector and pump) does not yet allow
to shorten. The first 200 µs of the tt up ramp, run alone outside the sign-off (folder /tmp/rampstudy), took 732,761
accepted and 179,593 rejected time points, about 29 and 7 a reference cycle, set by the detector's and pump's edges.
With the model pump's switch edges at 100 ps instead of 20 ps the same stretch took 17 % fewer points and 16 % less
time; that changes the model's pump, so it must first be judged against step_agreement, whose margin at ss_hot is
0.75 %, and it was not merged.

Against run ci11 (`scripts/compare_runs.py` on the README of 56d298b and this run's spec folder), five rows moved by
more than a tenth of the margin that they had. comp_jitter fell from 0.089 to 0.046 ps and settle_error at ss_hot
from 0.358 to 0.322 MHz, both by the quieter and faster comp_bias. step_agreement at ss_hot moved from 19.73 to
19.25 %, through the preset band's sweep that the loop's model is fitted to, which the new comp_bias moves by a few
hundredths of a MHz. lock_time at tt fell from 61.3 to 52.4 µs, because the cold starts' search at tt now counts 512
on band 13 and skips its extra window (section Loop model, a cold start's search sits on the 512 count).
iq_skew_mismatch reads -1.26 to +2.75 ps, the I/Q path's other draws behind the smaller comp_bias.

| Row | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now | samples before | samples now |
|---|---|---|---|---|---|---|---|---|
| lock_typical | 1 | 1 |  |  |  |  |  |  |
| loop_lock | 1 | 1 | 1 | 1 | 1 | 1 |  |  |
| step_agreement | 15.91 | 15.59 | 19.73 | 19.25 * | 12.89 | 12.28 |  |  |
| power | 20.28 | 20.28 |  |  |  |  |  |  |
| ramp_vctrl_low | 0.8836 | 0.8892 | 0.8781 | 0.8757 | 0.9327 | 0.9363 |  |  |
| ramp_vctrl_high | 0.8961 | 0.9005 | 0.8864 | 0.8883 | 0.9614 | 0.9662 |  |  |
| ramp_unlocks | 0 | 0 | 0 | 0 | 0 | 0 |  |  |
| lock_time | 61.3 | 52.36 * | 61.25 | 61.61 | 61.35 | 61.3 |  |  |
| bandwidth_low | 2.034 | 2.057 | 2.092 | 2.091 | 2.023 | 2.024 |  |  |
| bandwidth_high | 2.15 | 2.15 | 2.141 | 2.142 | 2.157 | 2.156 |  |  |
| phase_margin | 54.28 | 54.27 | 51.88 | 51.89 | 55.96 | 55.97 |  |  |
| ramp_offcode | 0.5114 | 0.517 | 0.497 | 0.4962 | 0.4654 | 0.4604 |  |  |
| jitter | 0.8454 | 0.8413 | 1.065 | 1.06 | 0.6687 | 0.6656 |  |  |
| coverage_low | 3.657 | 3.656 | 3.534 | 3.533 | 3.738 | 3.737 |  |  |
| coverage_high | 4.345 | 4.344 | 4.31 | 4.309 | 4.358 | 4.357 |  |  |
| band_step | 18.68 | 18.66 | 22.93 | 22.89 | 15.89 | 15.83 |  |  |
| band_step_mismatch |  |  |  |  |  |  | 18.59 to 18.82 | 18.59 to 18.78 |
| tune_up | 67.21 | 67.17 | 64.04 | 63.99 | 68.9 | 68.88 |  |  |
| tune_down | 67.49 | 67.44 | 68.44 | 68.38 | 65.24 | 65.21 |  |  |
| drift | 2.668 | 2.404 | 6.482 | 5.25 | 4.733 | 4.926 |  |  |
| drift_mismatch |  |  |  |  |  |  | 0.7176 to 3.889 | 0.7857 to 3.309 |
| drift_uncompensated | 43.62 | 43.48 | 57.87 | 57.39 | 33.44 | 33.41 |  |  |
| ref_spur | -102.2 | -101.5 | -100.2 | -99.99 | -85.46 | -85.4 |  |  |
| ref_spur_mismatch |  |  |  |  |  |  | -102 to -86.45 | -102.2 to -85.26 |
| logic_failures | 0 | 0 |  |  |  |  |  |  |
| logic_reset | 0 | 0 |  |  |  |  |  |  |
| route_violations | 0 | 0 |  |  |  |  |  |  |
| antenna_violations | 0 | 0 |  |  |  |  |  |  |
| setup_slack | 0.5095 | 0.5095 |  |  |  |  |  |  |
| hold_slack | 0.1512 | 0.1512 |  |  |  |  |  |  |
| settle_error | 0.2362 | 0.2373 | 0.3579 | 0.322 * | 0.1565 | 0.1552 |  |  |
| trim_acts | 0 | 0 | 0 | 0 | 0 | 0 |  |  |
| slope_step | 7.39 | 7.318 | 8.189 | 7.904 | 6.327 | 6.285 |  |  |
| slope_step_tt | 7.39 | 7.318 |  |  |  |  |  |  |
| comp_jitter | 0.08926 | 0.0462 * |  |  |  |  |  |  |
| bandwidth_tt | 2.034 | 2.057 |  |  |  |  |  |  |
| bandwidth_preset |  | 2.066 |  |  |  |  |  |  |
| ramp_loss_flagged | 1 | 1 | 1 | 1 | 1 | 1 |  |  |
| logic_cases_model | 0 | 0 | 0 | 0 | 0 | 0 |  |  |
| iq_skew | 0.0004573 | -0.0007202 | 0.002965 | 0.00421 | 0.009943 | -0.007206 |  |  |
| iq_skew_mismatch |  |  |  |  |  |  | -0.2101 to 1.569 | -1.261 to 2.751 * |
| trim_code |  | 6 |  | 7 |  | 5 |  |  |

`*`: moved by more than 10 % of the margin that the row had.

**Second recorded attempt against 620: simulator settings and the model's edges, none kept.** Each setting was
studied on one deck at tt, run with one thread beside at most three others, in folders outside the project
(/tmp/study). None was kept, for the reasons given with each.

| Lever | Deck | CPU seconds before and after | What it moved | Kept |
|---|---|---|---|---|
| oscillator time step bounded at 10 ps instead of 5 ps | the yardstick (56 ns at tt) | 17.3 and 13.2 (-24 %) | time points 11,222 to 6,495; the tank reads 4144.26 and 4132.48 MHz (-11.8 MHz, -0.28 %) | no |
| the model ramp's reltol 1e-3 instead of 1e-4 | the up ramp at tt, whole 1.1 ms | 115.4 and 111.8 (-3 %) | least vctrl 0.88928 to 0.88938 V, greatest unchanged | no |
| the model's trtol 20 instead of 7 | the up ramp's first 300 us | time points unchanged (1,262,710) | nothing | no |
| FB and REF high for a tenth of the cycle instead of a half | the up ramp's first 300 us | 29.3 and 42.1 (+44 %) | time points 1,262,710 to 1,656,921 | no |

The oscillator decks are bounded by their 5 ps step, since the truncation error alone would allow about 9 ps
(the 56 ns deck takes 6,256 time points with a 20 ps bound, 6,495 with 10 ps and 11,222 with 5 ps). Trapezoidal integration reads an LC tank low by about
(omega h)^2 / 12, so the 10 ps bound takes 11.8 MHz off every reading, and by the same square law the 5 ps bound
already reads about 3.9 MHz low. A shift of 11.8 MHz moves the control voltage of the 4.0 GHz lock by about 70 mV at
168 MHz/V, more than a tenth of the ramps' 0.53 V margin, so the bound stays at 5 ps. The model's ramps are set by
their breakpoints, not their tolerance: about 35 accepted points a reference cycle, most of them the steps that
ngspice cuts after each event of the detector, the pump's switch edges and the clocks' edges, which no
tolerance moves. Moving the clocks' falling edges next to their rising edges added points, since ngspice then
grows its step from a cut twice within the pump's pulse. The reltol of 1e-3 saves about 1.5 loaded reference
runs over the sign-off, inside the yardstick's own spread, and would still need every ramp judged again, so it was
not taken. ci_minutes stays open after this second attempt.

**Third recorded attempt against 620: the vco bench's band window at the corners, not kept.** A corner read all 32
bands at 0.9 V in two runs, while band_step needs only the steps that touch 3.90 to 4.10 GHz and the reach needs the
0.9 V points of bands 0, 16 and 31. The corner was given the mismatch sample's window (bands 7 to 19, widened three
bands at a time until it spans the range with a band to spare) and the reach bands' 0.9 V points in the reach run.
Run alone at ss_hot (folders /work/runs/window, outside the project), the bench took 621.1 CPU seconds against 669.5
(-7 %), the 0.9 V and reach runs 206.6 against 273.8, and the wall time rose from 6.0 to 6.2 minutes. Three figures
moved: band_step from 22.893 to 23.220 MHz, tune_up from 63.99 to 64.54 MHz and tune_down from 68.38 to 68.10 MHz,
because a reading depends on how the staircase reached it. The window's first band is read after a fresh start
instead of a step from the band below (band 7 read 0.30 MHz lower), and a reach band's 0.9 V point after a 0.55 V
control step read 0.28 MHz lower. Lead-in bands that restore each point's history bring the readings within 9 kHz,
but they take back the saving (632 to 776 ns of oscillator time against the full sweep's 688 ns). The cut is about
seven loaded reference runs over the sign-off, under 1 %, so it was not kept. ci_minutes stays open after this third
attempt, with the figure of the clean-clone run below.

The same study found that a band reached by a step reads up to about 1.2 MHz from the same band read after a fresh
start: at ss_hot band 2 reads 4166.881 MHz in the full sweep and 4165.543 and 4165.702 MHz read alone at 56 and 200
ns, band 7 4051.909 against 4051.612 and 4051.745, band 16 (a fresh start in both) 3864.488 against 3864.488 and
3864.583 (runs in /work/runs/s13/history). The settle check compares fresh starts only (the 4.0 GHz band read at 56
and 100 to 110 ns), so the stays after a band step in `stay_ns` are not covered by it. No row is near its limit
through it (band_step reads 22.9 against 35 MHz), and it stands on the pending list as staircase_history.

**The run after the three attempts.** The clean-clone run of abc2ed1 (run ci13, an empty HOME, CI=true) simulated
the same decks as run ci12, since nothing merged since then changes a deck (the loop bench only prints more step
figures), and every row's figure equals ci12's (`scripts/compare_runs.py`: none moved). It took 51.5 minutes on 8 cores, with
capbank SIGNOFF PASS, pll SIGNOFF OPEN on iq_skew_mismatch alone as before, every fault caught and every bench under
half its time-out. A model study outside the project ran its own ngspice runs (a loop bench among them) on the machine
during that run, one to a few at a time. The copies read 21.31 to 27.10 CPU seconds, median 24.13, 16 % above run ci12's, while
the rows took 294.0 CPU-minutes against 287.5 (+2.3 %) and the faults 4.5 against 5.3. Over its own median that is
731 and 11, 742 loaded reference runs, and over run ci12's median it would be 861. Between the two runs the median
did not follow the rows' CPU time, so the figure of record stays 844 from run ci12, which had the machine to itself. Its budget, printed by `scripts/bench_minutes.py`:

| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point | Loaded reference runs |
|---|---|---|---|---|---|
| capbank bank | 3 corners | 11 | 11.0 | 4.5 to 7.6 | 27 |
| pll flow | 1 corner | 0 | 0.0 | 7.3 | 0 |
| pll logic | 1 corner | 0 | 0.0 | 3.4 | 0 |
| pll loop | 3 corners | 29 | 48.8 | 15.0 to 19.1 | 121 |
| pll model | 3 corners | 93 | 75.1 | 21.3 to 27.4 | 187 |
| pll noise | 3 corners | 62 | 27.4 | 15.6 to 19.0 | 68 |
| pll preset | 1 corner | 5 | 2.1 | 2.6 | 5 |
| pll spur | 3 corners | 14 | 14.8 | 6.1 to 7.2 | 37 |
| pll spur | 6 mismatch samples | 18 | 25.9 | 5.3 to 6.9 | 64 |
| pll trim | 1 corner | 9 | 3.4 | 3.3 | 9 |
| pll vco | 3 corners | 75 | 46.2 | 17.9 to 20.6 | 115 |
| pll vco | 6 mismatch samples | 78 | 39.4 | 5.1 to 10.7 | 98 |
| pll comp_sign trim | 1 corner | 9 | 2.7 | 1.9 | 7 |
| pll pump_mirror preset | 1 corner | 5 | 1.7 | 1.2 | 4 |
| pll search_compare logic | 1 corner | 0 | 0.0 | 2.2 | 0 |

**Run ci14.** The clean-clone `.ci/run` of f424ef4, with the lock-sample buffer on the detector's outputs, ../shared
beside it, an empty HOME and nothing else on the machine, took 40.3 minutes. The yardstick's median was 20.09 CPU
seconds (19.25 to 27.74). The rows used 257.7 CPU-minutes and the faults 4.0, 781 loaded reference runs in all,
against 844 in run ci12, whose decks lacked only the buffer. The decks did not get cheaper, so the 7 % between the two
runs lies in the measure, not in the design. Its budget, as `scripts/bench_minutes.py` printed it:

| Bench | Points | ngspice runs | CPU-minutes | Wall minutes a point | Loaded reference runs |
|---|---|---|---|---|---|
| capbank bank | 3 corners | 11 | 9.7 | 5.8 to 11.6 | 29 |
| pll flow | 1 corner | 0 | 0.0 | 5.6 | 0 |
| pll logic | 1 corner | 0 | 0.0 | 1.5 | 0 |
| pll loop | 3 corners | 29 | 58.5 | 17.2 to 21.6 | 175 |
| pll model | 3 corners | 93 | 54.3 | 17.1 to 19.1 | 162 |
| pll noise | 3 corners | 62 | 24.2 | 11.6 to 13.9 | 72 |
| pll preset | 1 corner | 5 | 1.6 | 1.2 | 5 |
| pll spur | 3 corners | 14 | 12.3 | 4.9 to 5.1 | 37 |
| pll spur | 6 mismatch samples | 18 | 21.8 | 3.6 to 4.0 | 65 |
| pll trim | 1 corner | 9 | 2.5 | 1.8 | 8 |
| pll vco | 3 corners | 75 | 37.8 | 11.3 to 13.9 | 113 |
| pll vco | 6 mismatch samples | 78 | 34.9 | 4.0 to 6.6 | 104 |
| pll comp_sign trim | 1 corner | 9 | 2.4 | 1.7 | 7 |
| pll pump_mirror preset | 1 corner | 5 | 1.6 | 1.1 | 5 |
| pll search_compare logic | 1 corner | 0 | 0.0 | 1.9 | 0 |

## The README's commands on a fresh clone

`make loop` stopped at once on a fresh clone ("there is no file build/extracted/capbank_reduced.spice"), because only
`make test` built the capbank's layout and extraction. `make loop` and `make bench` now depend on `make layout`. On a
clean clone of fe84fda with ../shared beside it and an empty HOME, `python3 -m pip install -r requirements.txt &&
make loop` drew the capbank (272.50 × 194.60 µm), extracted and merged it (281 transistors in 57 instances), ran the
loop bench at tt and printed `locked=1`, step_agreement 15.08 % and power 16.33 mW, in 10.8 minutes with the machine
otherwise idle (17.4 minutes on 0c4b07a, beside other work). `bash .ci/run` on another clean clone of the same commit,
with an empty HOME and CI=true, installed its packages, passed 221 unit tests and ended both configurations with
SIGNOFF PASS in 45.9 minutes. A second clean-clone run of 1ef152b, after the trim and noise benches were given one
shared runner, printed the same results table, passed both configurations and took 45.9 minutes again (269 CPU-minutes
for the rows and 29 for the faults).

On a clean clone of fe2562d on the slower machine, with an empty HOME and the whole CI running beside it, the first
command printed `locked=1`, step_agreement 15.91 % and power 20.28 mW in 48.0 minutes. On a clean clone of 08297bf on the same machine, with an empty
HOME and nothing else running, it printed `locked=1`, step_agreement 15.91 % and power 20.28 mW in 23.9 minutes.

`make loop` printed nothing between signoff's start and its summary line, so it now runs `signoff sim` under
`scripts/follow_bench.py`, which prints each line of the bench's log as it comes, with the minutes since the start.
Its first form followed build/signoff/pll, while `signoff sim` writes to a folder of its own (build/signoff/pll.sim.loop),
so it printed nothing; `make loop` now names that folder (`--out build/loop`), and a unit test checks that the log it
follows lies in the folder that it names. On a clean clone of 1049b0f, with an empty HOME and nothing else running
on a machine whose reference run takes 17.8 CPU-seconds, the first command printed the bench's progress, then
`locked=1`, step_agreement 15.91 % and power 20.28 mW after 12.3 minutes, pip and the layout included. The second
command is the run ci9 of 96ca96d (52.7 minutes); the commits after it change the docs, the pending list and the
`make loop` target alone.

On a clean clone of 2d37027 (run ci12's tree with two documentation commits after it), with ../shared beside it, an
empty HOME and nothing else running, the first command printed the bench's progress, then `locked=1`,
step_agreement 15.59 % and power 20.28 mW after 12.8 minutes, pip and the layout included. The second command is
run ci12 of a2d970e (45.6 minutes).

On a clean clone of 2668c5d, with ../shared beside it, an empty HOME and nothing else running, the first command printed `locked=1`,
step_agreement 15.59 % and power 20.28 mW in 14.1 minutes, pip and the layout included, on the machine of run ci13.

On a clean clone of 792a616 (the lock-sample buffer in, run ci14's tree with a test and two documentation commits
after it), with ../shared beside it, an empty HOME and nothing else running, the first command printed `locked=1`,
step_agreement 15.37 % and power 20.36 mW in 13.6 minutes, pip and the layout included. The second command is run
ci14 of f424ef4 (40.3 minutes).
