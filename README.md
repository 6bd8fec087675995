# Lewtra PLL: 4.0 GHz integer-N charge-pump PLL on SKY130

Clocking IP for the PHY of a wide stacked-DRAM interface. A 125 MHz reference is multiplied by 32 to 4.0 GHz by a
complementary cross-coupled LC oscillator, and a CML divider gives the PHY its 2.0 GHz clock. The tank carries a
temperature-compensation capacitor, an NMOS inversion capacitor biased from a weak-inversion MOS gate-source
voltage (the kit offers no BJT), so that a loop locked at one end of -40 to 105 °C holds lock as the stack heats or
cools. Every analog block is hand-written SPICE on the SKY130 kit at 1.8 V.

```
 REF 125M ──►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────────────────────────┐ 4.0G ┌─────────┐ 2.0G ┌──────────┐──► CLK2G to PHY
 FB 125M ───►│ pfd │──────►│ cp + hold│──┬───►│ vco: coil, core, capbank,    │─────►│cml_div2 │─────►│ cml2cmos │
             └─────┘       └──────────┘  │    │ varactor;  comp_bias ► vcomp │      └─────────┘ I,Q  └────┬─────┘
                              ┌─────┐    │    └──────────────────────────────┘                          │ 2.0G
                              │ lpf │◄───┘         ▲ band, tail, slope, capsel                           ▼
                              └─────┘              │                                           ┌────────────┐ FB 125M
 bias (constant-gm, OTA pump current, vref09) ──►   │                                           │ tspc_div16 │──► pfd
                                                                                               └────────────┘
                                                                               TAP 62.5M ◄── tspc_div2 ◄── FB
 ┌──────────── logic at REF/2 = 62.5 MHz (rtl/) ───────────────────┐               │
 │ sequencer, band search, lock detect, readout and trim, registers│◄── TAP, up, dn┘
 └────────► band, tail, slope, capsel, en, hold, lock, unlock ──────┘
```

## Results

The table comes from the sign-off run `signoff run signoff/pll.toml` made by `.ci/run` on a clean clone of commit
f424ef4 (run ci14), with ../shared beside it and an empty HOME, printed by `scripts/results_table.py` from that run's
`spec/values.csv`. Against run ci13 of abc2ed1, which had no pins up and dn on the top level, the lock-sample buffer
moved step_agreement, power and the spur rows, and the model and jitter rows moved in their last digit through the detector's delay; every other figure is unchanged (design notes, section Detector and pump). Every bench of the loop simulates the drawn capbank's extraction (signoff's extraction with
its parallel fingers merged) and the other blocks from their schematics, each block as its own transistors. Rows of
the oscillator, spur, loop and trim benches are transistor figures. Rows of the model bench (ramps, lock time,
bandwidth, margin) come from the loop model fitted to transistor runs at the same corner; the jitter row is an
estimate from the noise budget on those transistor runs and the model's loop; logic rows are event-driven, and the
flow rows come from the routed logic at the slow and fast corners. Limits are the specification's; the last eleven
rows are the project's own goals. The capbank configuration ended SIGNOFF PASS, and the pll configuration SIGNOFF
OPEN, with every fault caught and every row met but iq_skew_mismatch, which stands on `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Samples | Status |
|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  |  |  | met |
| loop_lock | ≥ 1 | 1 | 1 | 1 |  | met |
| step_agreement | ≤ 20 % | 15.37 | 19.17 | 12.38 |  | met |
| power | ≤ 36 mW | 20.36 |  |  |  | met |
| ramp_vctrl_low | ≥ 0.35 V | 0.8892 | 0.8756 | 0.9363 |  | met |
| ramp_vctrl_high | ≤ 1.45 V | 0.9005 | 0.8882 | 0.9662 |  | met |
| ramp_unlocks | ≤ 0 | 0 | 0 | 0 |  | met |
| lock_time | ≤ 70 us | 52.36 | 61.62 | 61.3 |  | met |
| bandwidth_low | ≥ 1.3 MHz | 2.057 | 2.091 | 2.024 |  | met |
| bandwidth_high | ≤ 3 MHz | 2.15 | 2.142 | 2.156 |  | met |
| phase_margin | ≥ 50 deg | 54.27 | 51.88 | 55.96 |  | met |
| ramp_offcode | stretch | 0.517 | 0.4962 | 0.4604 |  | printed only |
| jitter | ≤ 1.5 ps | 0.8405 | 1.06 | 0.665 |  | met |
| coverage_low | ≤ 3.9 GHz | 3.656 | 3.533 | 3.737 |  | met |
| coverage_high | ≥ 4.1 GHz | 4.344 | 4.309 | 4.357 |  | met |
| band_step | ≤ 35 MHz | 18.66 | 22.89 | 15.83 |  | met |
| band_step_mismatch | ≤ 35 MHz |  |  |  | 18.59 to 18.78 | met |
| tune_up | ≥ 55 MHz | 67.17 | 63.99 | 68.88 |  | met |
| tune_down | ≥ 55 MHz | 67.44 | 68.38 | 65.21 |  | met |
| drift | ≤ 20 MHz | 2.404 | 5.25 | 4.926 |  | met |
| drift_mismatch | ≤ 20 MHz |  |  |  | 0.7857 to 3.309 | met |
| drift_uncompensated | stretch | 43.48 | 57.39 | 33.41 |  | printed only |
| ref_spur | ≤ -40 dBc | -97.62 | -109.8 | -85.87 |  | met |
| ref_spur_mismatch | ≤ -40 dBc |  |  |  | -117.5 to -84.8 | met |
| logic_failures | ≤ 0 | 0 |  |  |  | met |
| logic_reset | ≤ 0 | 0 |  |  |  | met |
| route_violations | ≤ 0 | 0 |  |  |  | met |
| antenna_violations | ≤ 0 | 0 |  |  |  | met |
| setup_slack | ≥ 0 ns | 0.5095 |  |  |  | met |
| hold_slack | ≥ 0 ns | 0.1512 |  |  |  | met |
| settle_error | ≤ 0.5 MHz | 0.2373 | 0.322 | 0.1552 |  | met |
| trim_acts | ≤ 0 | 0 | 0 | 0 |  | met |
| slope_step | ≥ 4 MHz | 7.318 | 7.904 | 6.285 |  | met |
| slope_step_tt | ≥ 4 MHz | 7.318 |  |  |  | met |
| comp_jitter | ≤ 0.3 ps | 0.0462 |  |  |  | met |
| bandwidth_tt | ≥ 1.3 MHz | 2.057 |  |  |  | met |
| bandwidth_preset | ≥ 1.3 MHz | 2.066 |  |  |  | met |
| ramp_loss_flagged | ≥ 1 | 1 | 1 | 1 |  | met |
| logic_cases_model | ≤ 0 | 0 | 0 | 0 |  | met |
| iq_skew | ≥ -2 and ≤ 2 ps | -0.0007202 | 0.00421 | -0.007206 |  | met |
| iq_skew_mismatch | ≥ -2 and ≤ 2 ps |  |  |  | -1.261 to 2.751 | missed, pending |

Figures of the same run beside the rows, at tt unless stated:

- **Trim.** Codes 6, 7 and 5 at tt, ss_hot and ff_cold, and 5 to 6 over the six mismatch samples; 7.3, 7.9 and 6.3
  MHz a code. Drift at code 0 is -43.5, -57.4 and -33.4 MHz with the compensation capacitors biased, and -59.4,
  -72.3 and -48.2 MHz with them parked. Drift after trim is 2.4, 5.2 and 4.9 MHz, and 0.8 to 3.3 MHz over the
  samples (vco bench).
- **Compensation path.** vcomp's noise is 175, 14.6, 2.3 and 1.6 nV/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz. Its
  gain into the tank is -0.48 MHz/mV, and the path's jitter estimate is 0.046 ps (trim bench).
- **Settling.** settle_error_mhz is 0.24, 0.32 and 0.16 MHz against the 100 to 110 ns reading of a fresh run.
- **Model fit.** Kvco from the fit is 167.8 MHz/V at the preset, against 163.7 MHz/V from two transistor runs
  (2.5 %; 2.9 % at ss_hot). The ramps keep the filter capacitor within 0.889 to 0.901 V at tt, and the RTL, judging
  each ramp's recorded edges in Icarus, flags no loss of lock; the planted loss raises its unlock at every corner,
  and the logic's four failure cases on the model loop pass their 8 checks at every corner. Bandwidth is 2.02 to
  2.16 MHz and the margin is at least 54.3° (51.9° at ss_hot). Lock takes at most 61.6 µs from power-good at any
  corner and temperature, through the logic in d_cosim. The preset bench gives 2.066 MHz at the preset at tt, and
  0.679 MHz under the pump-mirror fault.
- **Jitter (estimate).** 0.84, 1.06 and 0.67 ps at tt, ss_hot and ff_cold, from 10 kHz to 40 MHz at the 2.0 GHz
  output. The pump gives 0.72 ps of it at tt (1.01 ps at ss_hot) and the oscillator 0.40 ps. The free-running
  oscillator is at -102.0 dBc/Hz at 1 MHz (noise bench). Each impulse-sensitivity kick is read against a settling
  frequency ramp fitted to the run's own quiet stretch, which leaves 0.007, 0.010 and 0.007 open in Γ against the
  bench's bound of 0.02. `doc/plots/phase_noise_tt.png` shows each source.
- **Spur and pump.** The spur bench runs 4000 ns with its time step bounded at 100 ps and reads its tone with the
  window's straight-line trend taken out. Its figure moves by -0.04, +0.64 and -0.05 dB over the last 1000 ns at
  tt, ss_hot and ff_cold (ref_spur_settle_db), and reltol 1e-5 moves it by +1.0 and -2.3 dB at tt and ss_hot
  (`make spur-settling`), so its last decibels are solver tolerance. Icp·R1 is 2.921, 2.926 and 2.931 V at -40, 27
  and 105 °C, and the static offset is +3.6, +4.7 and +0.8 ps at tt, ss_hot and ff_cold.
- **Transistor loop.** step_error_pct is 15.4, 19.2 and 12.4 %. After its step the loop ends at -8.5 ps (-5.0 ps at
  ss_hot, -15.9 ps at ff_cold). Of that, -15.7, -13.7 and -17.6 ps is the step's tail, the charge that C1 still
  gives up 64 cycles after the step, and the rest is +7.2, +8.8 and +1.7 ps. Its tank sidebands are -72.2 and
  -82.5 dBc at 125 and 250 MHz.
- **Quadrature.** I/Q skew within 0.01 ps at the three corners and -1.26 to +2.75 ps over the six mismatch samples,
  two of which (+2.75 and +2.09 ps) lie outside the ±2 ps goal; clk2g and clk2g_q duty 47.5 to 51.2 % (vco bench). Over 24 mismatch seeds of the I/Q path alone the skew's spread
  is 1.41 ps with mult on every multi-finger device, so about one die in six lies outside the goal of ±2 ps (pending iq_skew_spread).
- **Power.** The locked loop draws 20.4 mW at tt (18.6 at ss_hot, 22.7 at ff_cold), 3.9 mW of it the quadrature
  buffer and its divider load. The logic, from the flow's power report at the fast corner, adds at most 6.3 mW,
  with TAP counted at the SDC's 13.6 ns.
- **Logic flow.** 3,113 cells and 28,471 µm² of standard cells on sky130hd, 0 route and 0 antenna violations,
  worst setup slack +0.51 ns and hold slack +0.15 ns (both at the fast corner), with a 5 % derate.
- **Minutes.** `.ci/run` took 40.3 minutes on 8 cores in all (run ci14), with nothing else on the machine. The
  yardstick's eight copies read 19.25 to 27.74 CPU seconds, median 20.09. The rows used 257.7 CPU-minutes and the
  faults 4.0, every run its own bench's, which is 770 and 12 loaded reference runs, 781 in all, against the aim of
  620 (pending ci_minutes). Run ci12 of the same decks without the lock-sample buffer read 844 on the same kind of
  machine, so the measure itself spreads by several percent between runs. In run ci14 the model bench took 17.1 to
  19.1 minutes of wall time a corner, the noise bench 11.6 to 13.9, the transistor loop 17.2 to 21.6, the vco bench
  11.3 to 13.9 and 4.0 to 6.6 a mismatch sample, the spur bench 4.9 to 5.1 and the flow 5.6. Every bench stayed under
  half its time-out. The slower machine was not met; at about three times this machine's CPU time with every core
  busy this tree would need about 120 minutes there (design notes, section CPU time of the sign-off, with the budget
  tables).
- **Capbank.** `signoff run signoff/capbank.toml` passes (SIGNOFF PASS): DRC, LVS, extraction, the layout fault,
  and extracted_band_step at 18.7, 22.9 and 15.9 MHz. capbank.area_um2 is 53,028 µm² (272.5 × 194.6 µm) and
  capbank.wiring_fF is 1,752 fF.

Against run ci11 of 69c2826, five rows moved by more than a tenth of their margin (`scripts/compare_runs.py`, table
and causes in the design notes, section CPU time of the sign-off): comp_jitter and settle_error at ss_hot fell with
the 29-MOSFET comp_bias, step_agreement at ss_hot moved from 19.73 to 19.25 % with the preset sweep that the loop's
model is fitted to, lock_time at tt fell from 61.3 to 52.4 µs because the cold starts' search skips its extra window
on a count of 512, and iq_skew_mismatch reads the I/Q path's other draws.

When the capbank was first drawn, its extraction moved the figures of the schematic run (e536751) to those of
the run of a9bc21e as below, printed by `scripts/compare_runs.py`.
Shifts over 10 % are explained in the design notes (section Capbank layout).

| Row | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now |
|---|---|---|---|---|---|---|
| coverage_low | 3.735 | 3.657 | 3.61 | 3.534 | 3.821 | 3.738 |
| coverage_high | 4.535 | 4.345 | 4.5 | 4.31 | 4.551 | 4.359 |
| band_step | 20.05 | 18.68 | 24.16 | 22.93 | 17.12 | 15.86 |
| tune_up | 71.53 | 67.22 | 67.91 | 64.05 | 73.61 | 68.91 |
| tune_down | 71.71 | 67.5 | 72.47 | 68.47 | 69.66 | 65.18 |
| drift | 3.367 | 2.693 * | 7.617 | 6.594 * | 4.376 | 5.002 * |
| drift_uncompensated | 44.11 | 43.65 | 58.43 | 57.72 | 33.63 | 33.71 |
| ref_spur | -97.69 | -100.7 | -103.2 | -103.4 | -86.01 | -85.32 |
| ramp_vctrl_low | 0.9073 | 0.8836 | 0.8798 | 0.8784 | 0.8725 | 0.9311 |
| ramp_vctrl_high | 0.9233 | 0.8953 | 0.8931 | 0.8857 | 0.9988 | 0.9598 |
| ramp_unlocks | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_time | 61.49 | 52.12 * | 61.37 | 61.32 | 61.32 | 61.09 |
| bandwidth_low | 2.063 | 2.057 | 2.098 | 2.092 | 2.008 | 2.024 |
| bandwidth_high | 2.149 | 2.151 | 2.142 | 2.141 | 2.153 | 2.157 |
| phase_margin | 54.26 | 54.31 | 51.85 | 51.92 | 56 | 55.98 |
| ramp_offcode | 0.5114 | 0.5113 | 0.3925 | 0.3951 | 0.4267 | 0.4661 |
| lock_typical | 1 | 1 |  |  |  |  |
| loop_lock | 1 | 1 | 1 | 1 | 1 | 1 |
| step_agreement | 13.56 | 15.53 * | 20.17 | 19.87 | 8.897 | 11.27 * |
| power | 15.61 | 15.61 |  |  |  |  |
| logic_failures | 0 | 0 |  |  |  |  |
| logic_reset | 0 | 0 |  |  |  |  |
| settle_error | 0.1813 | 0.2369 * | 0.2847 | 0.3579 * | 0.04273 | 0.1512 * |
| trim_acts | 0 | 0 | 0 | 0 | 0 | 0 |
| slope_step | 7.582 | 7.398 | 8.432 | 8.239 | 6.461 | 6.332 |
| comp_jitter | 0.09186 | 0.08936 |  |  |  |  |
| trim_code | 6 | 6 | 7 | 7 | 5 | 5 |

`*`: moved by more than 10%.

The plots `doc/plots/tuning_tt.png` (bands and varactor reach, vco bench), `doc/plots/lock_tt.png` (the
transistor loop's step), `doc/plots/step_tt.png` (cycle-averaged vctrl after the step, transistors and model),
`doc/plots/ramps_tt.png` (the model's ramps), `doc/plots/phase_noise_tt.png` (the noise budget by source, an
estimate) and `doc/plots/layout_capbank.png` come from the run of 03c8212 and its layout.
`make plots` redraws them from the last sign-off run.

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its reason.

## Getting started

On a fresh machine of this project's kind (ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3), two commands
do all the set-up and work:

```
python3 -m pip install -r requirements.txt && make loop    # the main job: the transistor loop locking at typical
bash .ci/run                                                # installs what it needs, then the tests and the sign-off
```

`make loop` first draws the capbank and extracts it (`make layout`), then runs the loop bench at the typical corner
on that extraction and prints `locked=1` in its summary line when the loop holds lock by the criterion below, with
the model's step beside it. While the bench runs, it prints each line of the bench's log with the minutes since the start. On a clean clone of 792a616, with ../shared beside it, an empty HOME and nothing else running, it printed `locked=1`, step_agreement 15.37 % and power 20.36 mW after 13.6 minutes, pip and the layout included, on the machine of run ci14. On the slower machine a clean clone of 08297bf took 23.9 minutes with nothing else running; expect a little more there now, since the loop bench's band search and preset sweep no longer hold part of comp_bias (not run there). `.ci/run` installs its packages and runs `make test`, which elaborates the whole netlist, runs the
measurement tests (pytest), runs `signoff run` on each configuration in `signoff/`, prints the open items of
`signoff/pending` and prints the minutes of every bench.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every row
of the specification from the benches' figures. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, which CI accepts while the design is being built.

## Blocks

| Block | File | Function |
|---|---|---|
| pfd | analog/pfd.spice | tristate phase-frequency detector, two resettable flip-flops and a delayed reset |
| lockbuf | analog/lockbuf.spice | buffers the detector's up and dn to the pins up and dn for the logic's lock samples, with matched dummies on upb and dnb |
| cp | analog/cp.spice | current-steering pump, 100 µA each way, replica buffer, hold to vref09 |
| lpf | analog/lpf.spice | R1 29 kΩ res_high_po, C1 20 pF and C2 cap_mim_m3_1 |
| coil | analog/coil.spice | pi model, 1 nH differential, Q of 11 at 4 GHz and 27 °C |
| vco_core | analog/vco_core.spice | NMOS and PMOS cross-coupled pairs, 3-bit binary tail |
| capbank | analog/capbank.spice, layout/capbank.tcl | 5-bit binary MIM bank and two compensation segments, drawn in Magic |
| varactor | analog/varactor.spice | AC-coupled NMOS inversion varactor in four sections with spread gate bias |
| comp_bias | analog/comp_bias.spice | compensation bias, 4-bit slope, loop closed on a replica follower, vcomp low-passed outside the loop |
| cml_div2 | analog/cml_div2.spice | CML divide-by-2, I and Q |
| cml2cmos | analog/cml2cmos.spice | CML-to-CMOS buffer, clk2g and clkdiv; a second one on the Q outputs gives clk2g_q |
| tspc_div16 | analog/tspc_div16.spice | four TSPC divide-by-2 stages and an FB buffer with REF's edge rate |
| tspc_div2 | analog/tspc_div2.spice | TSPC divide-by-2 for the 62.5 MHz tap |
| bias | analog/bias.spice | constant-gm core, pump current from an OTA on res_high_po, vref09, one output for each buffer |
| logic | rtl/pll_logic.sv and its modules | sequencer, band search, lock detection, readout and trim, registers (rtl/README.md) |
| model | model/*.va, pllbench/fit.py, loopdeck.py, model.py | Verilog-A oscillator fitted at -40, 27 and 105 °C, a pump fitted to static currents and short pulses, XSPICE detector and dividers, the logic through d_cosim |

The upper levels `analog/vco.spice` and `analog/pll.spice` only instantiate these leaves.

## Benches

The benches are the command benches of `signoff/pll.toml`. Each builds its decks from the corner's model header and
the cell netlist that signoff supplies, and prints the corner and the netlist kind (schematic, or the cells that
differ from their schematics) in its log, with its wall and CPU minutes. The spur, loop, noise and trim benches find
the 4.0 GHz band as the logic's search keeps it: they read bands 11 to 15 in one oscillator run and widen the window
until 4.0 GHz lies inside it. The transistor decks use ngspice's KLU solver. Every ngspice run of every bench takes
one of as many machine-wide slots as the machine has cores (file locks in the temporary folder), because more runs
than cores cost more CPU time than they gain. Every run starts at niceness 5 except the loop bench's own oscillator
and loop runs, which also go ahead of the queue for a slot, so that the transistor loop, which sets the sign-off's
length, keeps its core. `make test` ends with each bench's wall and CPU minutes beside its time-out
(`scripts/bench_minutes.py`), flagging any bench that took over half its time-out.

Every bench runs each deck that its figures need, and benches share no results and write no cache. Where one
bench's runs give another row's figure, that bench prints it: the vco bench gives the trim rows and the I/Q skew
from its own runs on the 4.0 GHz band. Each bench's folder lists its runs in `runs.txt`, each with its CPU
seconds. `make test` first runs the machine's yardstick (`scripts/yardstick.py`): eight copies at once of one 56 ns
oscillator deck at tt, frozen with the cells and deck builder of commit 56d298b in `scripts/yardstick.spice`, so that
no design change moves it. It prints their median and spread, and the bench minutes state the sign-off's cost as the
rows' and faults' CPU seconds over that median, in loaded reference runs, so that sign-offs on different machines
and trees can be compared.

| Bench | Work at each corner |
|---|---|
| vco | every band at 0.9 V, the varactor's ends on bands 0, 16 and 31 (all bands if their reach does not fall with the code), the trim by the logic's rule from -40 and 105 °C, drift on the 4.0 GHz band at -40, -10, 27, 65 and 105 °C and on the bands nearest 3.90 and 4.10 GHz at -40, 27 and 105 °C, the settle check, and one 60 ns run of the oscillator with its divider, both buffers and both feedback dividers on the 4.0 GHz band, whose clk2g and clk2g_q rising edges over 40 to 60 ns give the I/Q skew (the Q edge's mean deviation from a quarter period); a mismatch sample reads bands 7 to 19, widened 3 bands at a time until they span 3.90 to 4.10 GHz, the trim and drift on the 4.0 GHz band and the I/Q skew |
| bank | (signoff/capbank.toml) the oscillator with the extracted bank and the other leaves from their schematics, the band search, then the 17 bands around the band that it keeps at 0.9 V (widened 3 bands at a time if they do not span 3.90 to 4.10 GHz), and the largest band step there |
| spur | pfd, cp, lpf and bias on transistors, closed through an oscillator of the gain measured at the corner, for 4000 ns; the spur from the control ripple at 125 MHz over the last 32 cycles, and its move over the last 1000 ns; Icp·R1 at -40, 27 and 105 °C and the control node's capacitance |
| loop | the whole transistor loop from the searched band and the control voltage for 4.0 GHz (nine control voltages on that band), vctrl held at the preset through 1 kΩ for 150 ns with the reference following FB, then, in the same run, the reference on the last held FB edge, vctrl released and a 300 ps reference step and 64 cycles; the model on that band and temperature, offset to the tank's frequency in its loop, from the state at the release; the step comparison, the tank's sidebands, the offset's drift, and the final offset split into the step's tail (C1 still settling) and the rest |
| model | block measurements and the fit, cold starts through the logic at -40, 27 and 105 °C, the 1 ms ramps both ways after a search at each end, the up ramp one slope code off, and bandwidth and margin at every state the ramps visit; the ramps replay the cold starts' codes, and the RTL, run in Icarus on each ramp's recorded REF, TAP, up and dn (checked against d_cosim on the cold starts), gives their lock and unlock flags; a planted loss (pump off and 1 µA into vctrl after lock) must raise the RTL's unlock; the logic's failure cases (a search out of the bank's reach, the pump off at release with 6 MHz left either way, the pump off in lock) run through d_cosim on the model loop; the model's pump is fitted to static currents and to the charge of 450 to 900 ps pulses |
| noise | the locked band and control voltage, the model's loop at the corner, the oscillator's phase noise from its impulse sensitivity function (20 charge kicks) and .noise at 16 points of its cycle, .noise of the pump, filter and every bias node that moves the tank with its measured gain, the dividers' and buffer's edge noise, and an assumed reference; each shaped by the loop and integrated from 10 kHz to 40 MHz at the 2.0 GHz output (an estimate) |
| trim | (tt alone) the band by the search, the four trim readouts and the logic's rule, vcomp's noise and its gain into the tank, and the compensation path's jitter through the linear loop; the compensation-sign fault reruns it |
| preset | (tt alone) the pump's current on the bias block and the pump as transistors, the band by the search and its Kvco at the preset from two settled oscillator readings, and the loop model's bandwidth and phase margin there from the model's linearised loop; the pump-mirror fault reruns it |
| logic | the logic's self-checking Icarus bench (cold starts, band sweep, trim cases, stopped and slow TAP, pump off, pgood glitches and drops, a TAP stall inside a window, a failed search and its recovery by a band write, band 1 against band 0, implausible readouts), a readout pair through d_cosim, and the reset test; no corner bears on it |
| flow | (no corners) the logic through the stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk, flow/constraint.sdc), then each of the slow and fast corners timed alone on the routed design with a 5 % derate; route and antenna violations from the flow's own reports, the worst setup and hold slack, cell count, area and power |

An oscillator point is read only once it has settled. A fresh start is read over 50 to 56 ns; later points of the
same run follow after a step of the codes or the control voltage, and stay 16 to 40 ns by the bank units and control
volts that the step switched. A change of temperature, slope code or capsel, a switch of half the bank, or a
control step of over 0.6 V starts afresh. Every oscillator run simulates every block of the oscillator as its own
transistors, comp_bias included. Behind cml_div2, the clock buffers and feedback dividers are their measured input
capacitance and mirror diodes wherever a bench reads the tank alone (`scripts/buffer_standin.py` shows the tank
within 0.013 to 0.041 MHz of the real buffers at a 2.5 ps step). The vco bench's `settle_error_mhz` compares a
fresh reading and a stepped one with the same point 100 to 110 ns after a fresh start, at -40 and 105 °C.

The loop counts as locked when, over its last 20 reference cycles, every REF-to-FB edge offset is within 2 % of the
reference period and FB has exactly as many edges as REF. The block benches in `benches/blocks/` are run with
`make blocks CORNER=tt`. The project's own goals stand in `signoff/pll.toml` as rows of their own, each with a
goal on it: `settle_error` (0.5 MHz), `trim_acts` (the trim succeeds), `slope_step` (at least 4 MHz a code, from
the vco bench), `slope_step_tt` (the same goal on the trim bench at tt alone, the compensation-sign fault's row),
`comp_jitter` (0.3 ps at tt), `ramp_loss_flagged` (the planted loss raises the RTL's unlock), `bandwidth_tt` (the model's least bandwidth at tt alone, at least 1.3 MHz, the
same figure that `bandwidth_low` holds at every corner), `bandwidth_preset` (the loop model's bandwidth at the preset from the preset bench at tt alone, at least 1.3 MHz, the pump-mirror fault's row), `logic_cases_model` (no failed check of the logic's cases on the model loop), and `iq_skew` and `iq_skew_mismatch` (the I/Q skew within ±2 ps, about ±1.4° at 2.0 GHz, at every corner and mismatch sample).

The planted faults, each a patch that signoff applies to a copy: the band search's comparison inverted
(tests/faults/search_compare.patch, caught by logic_failures), the pump's bias mirror at a quarter of its ratio
(tests/faults/pump_mirror.patch, caught by bandwidth_preset, so that the fault reruns the short preset bench) and the compensation applied with the wrong sign
(tests/faults/comp_sign.patch, caught by slope_step_tt, so that the fault reruns one trim bench). A fourth, in `signoff/capbank.toml`, wires one unit of
band bit 1 to the b2 line in the layout script (tests/faults/bank_bit_layout.patch, caught by lvs).

## Layout

The capbank is the one drawn block: the switched bank and the compensation capacitors, whose drawn capacitance
sets the band plan and the compensation. `layout/capbank.tcl` places the kit's device generators in Magic and
wires them, and `make layout` writes `build/layout/capbank.gds` (never committed). The cell is a mirror image
about its centre line, the bank switches on that line, outp's MIMs above and outn's below, each tank net reaching
only MIM top plates through a met5 bus. The 31 bank units stand in binary-ruler order (bit 4 on every second
column, bit 3 on every fourth, bit 0 in the middle), so every bit's centroid falls on the middle column.

`signoff/capbank.toml` judges the drawn cell: Magic's full DRC and the kit's KLayout deck, LVS with netgen,
capacitance extraction, the row extracted_band_step from the bank bench (the oscillator with the extracted bank
and the other leaves from their schematics), and the layout fault. `signoff/pll.toml` gives the capbank the same
layout, so that every bench of the loop simulates its extraction. Magic writes every finger and multiplied unit
as an instance of its own, so `make layout` also merges parallel transistors of signoff's extraction into one
instance each (`pllbench/reduce.py`), and both configurations name that netlist as the capbank's `extracted`,
which signoff checks against the schematic and Magic's capacitance. `make plots` draws `doc/plots/layout_capbank.png`.

## Working on it

| Command | What it does |
|---|---|
| `make bench BENCH=vco CORNER=ss_hot` | one bench at one corner, no mismatch |
| `make slice CORNER=ss_hot` | a timed 0.5 µs slice of the transistor loop |
| `make blocks CORNER=tt` | the block benches |
| `make crossings` | the shortest bench of every block at the crossing corners (slow and cold, fast and hot at 1.71 V, passives against transistors) |
| `make layout` | the capbank's GDS from its Magic script, and its merged extraction |
| `make yardstick` | the yardstick that names a machine's speed: eight copies of the frozen 56 ns oscillator deck at once, with their median and spread |
| `make spur-settling CORNER=tt` | the spur bench's deck run for 6000 ns on the extracted bank, with ref_spur and the static offset read as the window ends every 500 ns from 1000 ns (outside CI, about 9 CPU minutes) |
| `make ripple CORNER=tt` | the spur bench's deck with a locked loop's tank driven onto the varactor and the loop's own FB edge, against the same deck without them (a diagnostic, never in the sign-off; it reads the loop bench's folder) |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, with its figures (about 10 minutes on 3 cores) |
| `make plots` | the tuning-curve, lock, ramp and layout plots in `doc/plots/` from the last sign-off run |

The datasheet for integrators is `doc/datasheet.md`. Design notes, with each failure met and its fix, are in
`doc/design_notes.md`; the review of the plan is in `doc/design_review.rst`.
