# Lewtra PLL datasheet

Lewtra is a 4.0 GHz integer-N charge-pump PLL for the PHY of a wide stacked-DRAM interface on SKY130 at 1.8 V. It
multiplies a 125 MHz reference by 32 in a complementary cross-coupled LC oscillator and gives the PHY a 2.0 GHz
clock from a CML divider, with a second 2.0 GHz clock 90° after it for the PHY's second clock domain. A temperature-compensation capacitor on the tank keeps the free-running frequency within a
few MHz from -40 to 105 °C, so a loop that locks at one end holds lock while the stack heats or cools, without a new
band search during traffic. Calibration logic at REF / 2 runs the band search, detects lock and trims the
compensation slope from two frequency readouts.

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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V (1.8 V ± 5 %) |
| Junction temperature | -40 to 105 °C |
| Reference | 125 MHz CMOS clock, through about 100 Ω, 50 ps edges |
| Divide ratio | 32 (4.0 GHz), 2.0 GHz at clk2g |
| Load on clk2g and clk2g_q | 100 fF each (the PHY's clock inputs) |
| Coil | 1 nH differential, Q of 11 at 4 GHz, outside the drawn blocks (pi model) |
| Sign-off corners | tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 105 °C, res and cap high), ff_cold (ff, 1.89 V, -40 °C, res and cap low) |

## Pins of the analog top level

The analog top level is the subcircuit `pll` in `analog/pll.spice`. Codes are static CMOS levels from the logic,
bit 0 first. Connect every logic port of the same function to its pin: ref_clk to ref, tap, up and dn to the pins of
the same names, and band, tail, slope, capsel, en and hold to b0 to b4, t0 to t2, s0 to s3, cc0 and cc1, en and hold.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference |
| clk2g | out | 2.0 GHz CMOS clock to the PHY |
| clk2g_q | out | 2.0 GHz CMOS clock to the PHY's second domain, 90° after clk2g |
| fb | out | 125 MHz feedback clock (VCO / 32), also to the detector |
| tap | out | 62.5 MHz tap (VCO / 64) for the logic's counters |
| up, dn | out | the detector's up and dn, buffered, for the logic's lock detector (ports up and dn of pll_logic) |
| vctrl | inout | control voltage, for observation only |
| b0 to b4 | in | band code, 5 bits; code 0 is the highest frequency, about 20 MHz a code |
| t0 to t2 | in | tail current code, 3 bits |
| s0 to s3 | in | compensation slope code, 4 bits |
| cc0, cc1 | in | compensation segments (capsel), 2 bits |
| en | in | enable of the bias and the blocks |
| hold | in | holds vctrl at 0.9 V through the pump's hold buffer |
| vdd, vss | supply | 1.8 V and ground |

up and dn are buffered inside the top level for the logic's input and its route, 58 fF each. In lock they fall
0.60, 0.75 and 0.97 ns after REF's rising edge at ff_cold, tt and ss_hot (detector block bench, schematic), before
the logic samples them through its delay cells.

## Logic ports and registers

The logic (`rtl/pll_logic.sv`) runs on REF / 2, divided inside from ref_clk. Its ports and its register map are
given in full in `rtl/README.md`. The ports that you connect at the PHY are these.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | the 125 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| pgood | in | 1 | supplies good; its rise starts the sequence |
| preset_slope, preset_capsel, preset_tail | in | 4, 2, 3 | codes loaded at reset, stable until the first logic cycle after it; a new part uses slope code 0, capsel 3 and tail code 4 |
| reg_addr, reg_wdata, reg_we, reg_rdata | in, in, in, out | 4, 8, 1, 8 | register bus on the logic clock |
| lock | out | 1 | lock flag |
| unlock | out | 1 | sticky loss-of-lock flag |

| Address | Register | Use |
|---|---|---|
| 0x0 | control | start a band search, a cold or hot readout, a trim; manual codes |
| 0x1 to 0x4 | band, tail, slope, capsel | the codes to the analog blocks |
| 0x5 | status | lock, unlock (write 1 to clear), search, readout and trim done and failed, busy |
| 0x6 to 0x8 | count | the last window's TAP count |
| 0x9 | select | which readout 0xA to 0xC shows |
| 0xA to 0xC | readout | the selected readout count |

## Start-up and calibration

1. Hold rst_n low and set the preset inputs. A new part uses slope code 0, capsel 3 and tail code 4. A trimmed part
   uses the slope code stored from its trim.
2. Release rst_n and raise pgood once the supply is good. The logic enables the blocks, waits 6 µs for the bias,
   vcomp and the oscillator, and asserts hold, which holds vctrl at 0.9 V.
3. The band search runs with hold asserted: a binary search, MSB first, over 512-cycle TAP windows, then one more
   window on the next code, keeping the band whose count is nearer 512. When no bit is kept, band 1's count is
   compared with band 0's in that window. A final count more than 6 from 512 sets search failed.
4. The logic releases hold and the loop pulls in. Lock rises after 256 reference cycles with the detector quiet.
   Lock takes 52 to 61 µs from power-good, depending on the path of the search. The search ends with the extra
   window on the next code (about 61 µs) unless its last trial was already that code (about 52 µs). The model
   bench's worst figure is 61.35 µs at ff_cold (sign-off run of 96ca96d), and the logic bench's cold starts lock at 60.9 µs (-40 °C) and
   52.5 µs (27 °C).
5. After a failed search, lock stays low and search failed stays set. Write the band register (for example with
   a band found by your own search), or power up from manual codes, and lock returns within about 5 µs of the
   write once the loop has settled.
6. Calibrate the compensation once per part, at production test. Take both readouts in the same band, within one
   power-up, with the loop tracking from one temperature end to the other: write readout cold at the cold end, let
   the part reach the hot end while the loop tracks, write readout hot there, then write trim. Each readout counts
   over 65,536 cycles at slope codes 0 and 15, with hold asserted. A new power-up searches the band again, and
   since the drift at slope code 0 (-43.5 MHz from -40 to 105 °C at tt, run ci13) spans more than two band steps
   (18.7 MHz), a power-up at the other end can keep another band. Readouts from two bands give a wrong code that
   misses the drift limit. The trim keeps the
   code from 0 to 15 where the interpolated drift is nearest zero, and fails without changing the slope register if
   a count lies outside 0.85 to 1.15 of 65,536 or the drift left exceeds 10 MHz. Store the slope code and give it
   as preset_slope from then on.

The logic never searches again by itself, and a new search is a register command. pgood lows shorter than 64 logic
cycles (1 µs) are ignored, so a supply monitor's glitch never restarts a locked loop. A longer low returns the
logic to idle, and the sequence reruns when pgood rises. Unlock is set whenever lock falls for any cause other than
a search or readout command from the host: a detector miss, a monitor window off target, a band write that moves
the loop, or a long pgood low.

## Performance

Every figure below comes from the sign-off run of commit f424ef4 (`signoff run signoff/pll.toml`, made by
`.ci/run` on a clean clone, run ci14) and is printed by `scripts/results_table.py --datasheet` from that run's
`spec/values.csv`. The transistor benches simulate the capbank's extraction and the other blocks from their
schematics with estimated wire loads, every block as its own transistors. The model rows come from the behavioural
loop fitted to those transistor runs at the same corner; the jitter row is an estimate. Margin is the worst corner's
distance inside the limit, in the row's unit. The last eleven rows are the project's own goals. Every figure is at
tail code 4. Tail code 7 misses the varactor's downward reach of 55 MHz on the lowest band at fast, hot corners. iq_skew_mismatch misses on two of its six samples and
stands on the pending list.

| Row | Limit | tt | ss_hot | ff_cold | Samples | Status | Margin | Kind |
|---|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  |  |  | met | 0 | schematic with capbank extracted |
| loop_lock | ≥ 1 | 1 | 1 | 1 |  | met | 0 | schematic with capbank extracted |
| step_agreement | ≤ 20 % | 15.37 | 19.17 | 12.38 |  | met | 0.828 | schematic with capbank extracted |
| power | ≤ 36 mW | 20.36 |  |  |  | met | 15.6 | schematic with capbank extracted |
| ramp_vctrl_low | ≥ 0.35 V | 0.8892 | 0.8756 | 0.9363 |  | met | 0.526 | model fitted to schematic with capbank extracted |
| ramp_vctrl_high | ≤ 1.45 V | 0.9005 | 0.8882 | 0.9662 |  | met | 0.484 | model fitted to schematic with capbank extracted |
| ramp_unlocks | ≤ 0 | 0 | 0 | 0 |  | met | 0 | model fitted to schematic with capbank extracted |
| lock_time | ≤ 70 us | 52.36 | 61.62 | 61.3 |  | met | 8.38 | model fitted to schematic with capbank extracted |
| bandwidth_low | ≥ 1.3 MHz | 2.057 | 2.091 | 2.024 |  | met | 0.724 | model fitted to schematic with capbank extracted |
| bandwidth_high | ≤ 3 MHz | 2.15 | 2.142 | 2.156 |  | met | 0.844 | model fitted to schematic with capbank extracted |
| phase_margin | ≥ 50 deg | 54.27 | 51.88 | 55.96 |  | met | 1.88 | model fitted to schematic with capbank extracted |
| ramp_offcode | stretch | 0.517 | 0.4962 | 0.4604 |  | printed only |  | model fitted to schematic with capbank extracted |
| jitter | ≤ 1.5 ps | 0.8405 | 1.06 | 0.665 |  | met | 0.44 | estimate: noise budget on schematic with capbank extracted and the model's loop |
| coverage_low | ≤ 3.9 GHz | 3.656 | 3.533 | 3.737 |  | met | 0.163 | schematic with capbank extracted |
| coverage_high | ≥ 4.1 GHz | 4.344 | 4.309 | 4.357 |  | met | 0.209 | schematic with capbank extracted |
| band_step | ≤ 35 MHz | 18.66 | 22.89 | 15.83 |  | met | 12.1 | schematic with capbank extracted |
| band_step_mismatch | ≤ 35 MHz |  |  |  | 18.59 to 18.78 | met | 16.2 | schematic with capbank extracted |
| tune_up | ≥ 55 MHz | 67.17 | 63.99 | 68.88 |  | met | 8.99 | schematic with capbank extracted |
| tune_down | ≥ 55 MHz | 67.44 | 68.38 | 65.21 |  | met | 10.2 | schematic with capbank extracted |
| drift | ≤ 20 MHz | 2.404 | 5.25 | 4.926 |  | met | 14.8 | schematic with capbank extracted |
| drift_mismatch | ≤ 20 MHz |  |  |  | 0.7857 to 3.309 | met | 16.7 | schematic with capbank extracted |
| drift_uncompensated | stretch | 43.48 | 57.39 | 33.41 |  | printed only |  | schematic with capbank extracted |
| ref_spur | ≤ -40 dBc | -97.62 | -109.8 | -85.87 |  | met | 45.9 | schematic with capbank extracted |
| ref_spur_mismatch | ≤ -40 dBc |  |  |  | -117.5 to -84.8 | met | 44.8 | schematic with capbank extracted |
| logic_failures | ≤ 0 | 0 |  |  |  | met | 0 | event-driven |
| logic_reset | ≤ 0 | 0 |  |  |  | met | 0 | event-driven |
| route_violations | ≤ 0 | 0 |  |  |  | met | 0 | routed logic, slow and fast corners |
| antenna_violations | ≤ 0 | 0 |  |  |  | met | 0 | routed logic, slow and fast corners |
| setup_slack | ≥ 0 ns | 0.5095 |  |  |  | met | 0.509 | routed logic, slow and fast corners |
| hold_slack | ≥ 0 ns | 0.1512 |  |  |  | met | 0.151 | routed logic, slow and fast corners |
| settle_error | ≤ 0.5 MHz | 0.2373 | 0.322 | 0.1552 |  | met | 0.178 | schematic with capbank extracted |
| trim_acts | ≤ 0 | 0 | 0 | 0 |  | met | 0 | schematic with capbank extracted |
| slope_step | ≥ 4 MHz | 7.318 | 7.904 | 6.285 |  | met | 2.28 | schematic with capbank extracted |
| slope_step_tt | ≥ 4 MHz | 7.318 |  |  |  | met | 3.32 | schematic with capbank extracted |
| comp_jitter | ≤ 0.3 ps | 0.0462 |  |  |  | met | 0.254 | schematic with capbank extracted |
| bandwidth_tt | ≥ 1.3 MHz | 2.057 |  |  |  | met | 0.757 | model fitted to schematic with capbank extracted |
| bandwidth_preset | ≥ 1.3 MHz | 2.066 |  |  |  | met | 0.766 | schematic with capbank extracted |
| ramp_loss_flagged | ≥ 1 | 1 | 1 | 1 |  | met | 0 | model fitted to schematic with capbank extracted |
| logic_cases_model | ≤ 0 | 0 | 0 | 0 |  | met | 0 | model fitted to schematic with capbank extracted |
| iq_skew | ≥ -2 and ≤ 2 ps | -0.0007202 | 0.00421 | -0.007206 |  | met | 1.99 | schematic with capbank extracted |
| iq_skew_mismatch | ≥ -2 and ≤ 2 ps |  |  |  | -1.261 to 2.751 | missed, pending | -0.751 | schematic with capbank extracted |

Other figures of the same run, at tt unless stated:

| Figure | Value |
|---|---|
| Lock time from power-good | 52.1 to 52.4 µs at tt, at most 61.6 µs at any corner and temperature (model, band search through the logic); about 61 µs whenever the search ends with its extra window, as at ss_hot and ff_cold |
| Loop bandwidth | 2.02 to 2.16 MHz over every corner, -3 dB frequency 3.46 to 3.71 MHz (model, over the ramps) |
| Phase offset after a 300 ps step | -8.5 ps at 64 cycles (-5.0 ps at ss_hot, -15.9 ps at ff_cold, transistor loop), of which -15.7, -13.7 and -17.6 ps is the step's tail still settling; +7.2, +8.8 and +1.7 ps without it |
| Kvco at the preset | 163.8 MHz/V (two transistor runs), 176.6 at ss_hot, 156.3 at ff_cold |
| Trim | codes 6, 7, 5 at tt, ss_hot, ff_cold; 7.3 MHz a code at tt |
| Power, locked | 20.4 mW at tt, 18.6 at ss_hot, 22.7 at ff_cold (transistor loop with the quadrature buffer, whole vdd, logic not included) |

### Reference spur

| Spur at 125 MHz | tt | ss_hot | ff_cold | Method |
|---|---|---|---|---|
| ref_spur, the specification's figure (run ci14, 100 ps step bound) | -97.6 dBc | -109.8 dBc | -85.9 dBc | detector-and-pump bench: pump, detector, filter and bias on transistors, closed through a behavioural oscillator with the Kvco measured at the corner, for 4000 ns; the spur from vctrl's ripple at 125 MHz over the last 32 cycles with its straight-line trend taken out, which moves by under 0.3 dB over the last 1000 ns; reltol 1e-5 moves it by +1.0 and -2.3 dB at tt and ss_hot, so its last decibels are solver tolerance |
| Tank sideband of the transistor loop | -72.2 dBc | -74.4 dBc | -68.6 dBc | the whole loop on transistors, 64 cycles after a 300 ps step; the sideband from the tank's zero crossings over the last 20 reference cycles with a cubic trend removed |

The loop's sideband is what the PHY sees right after a phase step, and it is larger because the step's tail still
drives C1: 64 cycles after the step the pump delivers about 1.7 fC a cycle into it, worth -16 ps of phase error at
tt, and vctrl's 125 MHz content then predicts the sideband within 1.5 dB. The varactors' 8 GHz ripple on vctrl
(about 50 mV peak to peak) moves the pump's offset by 3 to 6 ps and is not what sets the sideband. The loop's final
offset after its step is -8.5, -5.0 and -15.9 ps, and -15.7, -13.7 and -17.6 ps of it is the tail, so the settled
offset, +7.2, +8.8 and +1.7 ps, lies within 4.1 ps of the spur bench's +3.6, +4.7 and +0.8 ps (run ci14).

### Quadrature output

clk2g_q comes from cml_div2's Q outputs through a second cml2cmos with the same loads as the I path, each buffer on
its own 50 µA bias output.

| Figure | tt | ss_hot | ff_cold | Mismatch samples at tt |
|---|---|---|---|---|
| I/Q skew (Q edge less a quarter period, rising edges) | -0.0007 ps | +0.004 ps | -0.007 ps | -1.26 to +2.75 ps, two of six outside ±2 ps |
| clk2g_q duty | 49.8 % | 51.1 % | 47.5 % | 49.3 to 49.8 % |
| Quadrature buffer and its divider load, supply power | 3.9 mW | | | |

The skew is read over 40 to 60 ns of a run on the 4.0 GHz band with both buffers and both dividers (vco
bench, schematic with the capbank extracted). The skew's spread over 24 mismatch seeds of the I/Q path is
1.41 ps at tt, so about one die in six lies outside ±2 ps. The falling edges are not judged; over twelve mismatch seeds of the buffer alone they were at
most 2.3 ps apart.

### Jitter budget

The integrated jitter from 10 kHz to 40 MHz at the 2.0 GHz output is an estimate from the noise bench: `.noise` of
the pump, filter and every bias node that moves the tank, the oscillator's impulse sensitivity function from 20
charge kicks with `.noise` at 16 points of its cycle, the dividers' and buffer's edge noise, and a reference assumed
at -140 dBc/Hz at 10 kHz falling to a -155 dBc/Hz floor, each shaped by the model's loop at the corner. ngspice's
devices are silent in transient, so no figure here comes from a transient's jitter.

| Source | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|
| charge pump | 0.721 | 1.013 | 0.527 |
| oscillator (impulse sensitivity) | 0.398 | 0.226 | 0.381 |
| loop filter | 0.123 | 0.160 | 0.094 |
| reference (assumed) | 0.075 | 0.075 | 0.076 |
| vcomp | 0.068 | 0.084 | 0.051 |
| feedback dividers | 0.047 | 0.070 | 0.037 |
| output path | 0.035 | 0.051 | 0.027 |
| varactor bias | 0.028 | 0.037 | 0.025 |
| bank bias | 0.007 | 0.006 | 0.007 |
| **total (root sum of squares)** | **0.841** | **1.060** | **0.666** |

These come from run ci12 of a2d970e. Each ISF kick is read against a settling frequency ramp fitted to the run's own quiet stretch, which leaves 0.007, 0.010 and 0.007 open in Γ at the three corners against the bench's bound of 0.02.
The free-running oscillator is at -102.0 dBc/Hz at 1 MHz at tt (-107.5 at ss_hot, -101.9 at ff_cold), and the
locked output at 2.0 GHz at -108.2 dBc/Hz at 1 MHz. The pump sets most of the figure, through its replica servo's
own devices during the 5 % of each period that both branches conduct.

![phase noise by source](plots/phase_noise_tt.png)

### Logic

The calibration logic goes through the stock OpenROAD-flow-scripts flow on sky130hd (`make flow`, or the flow bench
of the sign-off), with the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) corners each timed alone on the
routed design with a 5 % derate. REF is 125 MHz on ref_clk and the logic clock is REF / 2, generated on the
divider's register. TAP is constrained at 13.6 ns (the dividers' 4.7 GHz limit) and is asynchronous to both, since
every crossing goes through a two-flop synchroniser or a synchronised done. up and dn are checked on the same
delayed REF or TAP edge that samples them, within the detector's 0.42 ns reset pulse. Host, preset and pgood inputs
and every output get 30 % of the logic period.

| Figure | Value |
|---|---|
| Standard cells | 3,113, 28,471 µm² (fill, tap and antenna cells left out) |
| Route and antenna violations | 0 and 0 |
| Worst setup and hold slack | +0.51 ns and +0.15 ns, both at the fast corner |
| Power | 6.3 mW at the fast corner from the flow's report, with TAP counted at 13.6 ns (an upper estimate) |

LVS of the logic is not claimed, because the flow's `make lvs` fails as installed.

### Totals

At tt the analog blocks draw 20.4 mW in lock, 3.9 mW of it the quadrature path, and the logic at most 6.3 mW more,
about 26.7 mW against the specification's 36 mW, which it sets for the analog loop on transistors. The drawn capbank is 53,028 µm² and the
logic's standard cells 28,471 µm²; the other blocks are not drawn, so no total area is given for them.

## Drawn capbank

The switched bank and the compensation capacitors are drawn in Magic (`layout/capbank.tcl`) and signed off by
`signoff run signoff/capbank.toml`: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match
with netgen, and capacitance extraction. Every bench of the loop simulates that extraction. The coil, the
varactor and the other blocks are schematics with estimated wire loads.

| Figure | Value | Source |
|---|---|---|
| Size | 272.5 × 194.6 µm | layout |
| capbank.area_um2 | 53,028 µm² | signoff, capbank configuration |
| capbank.wiring_fF | 1,752 fF over the whole cell | signoff's capacitance extraction |
| outp and outn, every extracted capacitor on the net | 279.5 fF each, equal to 0.001 fF | signoff's extraction |
| outp to outn | 0.30 fF | signoff's extraction |

Note that 239.5 fF of the 279.5 fF on each tank net is Magic counting each MIM's top-plate contact over its own
bottom plate, which the kit's MIM model already holds. The extracted figures below therefore see every MIM 4 to
5 % larger than the model, and the band nearest 4.0 GHz moves from 20 on the schematic to 13. The wiring of the
tank buses themselves is about 19 fF a side.

![capbank layout](plots/layout_capbank.png)

The picture is drawn from the GDS by `scripts/plot_layout.py` (`make plots`).

## Plots

| Plot | Shows | Source |
|---|---|---|
| ![tuning](plots/tuning_tt.png) | bands at 0.9 V and the varactor's reach, tt | vco bench, extracted capbank |
| ![lock](plots/lock_tt.png) | the transistor loop's held start, release and 300 ps step, tt | loop bench |
| ![step](plots/step_tt.png) | cycle-averaged vctrl after the step, transistors and model, tt | loop bench |
| ![ramps](plots/ramps_tt.png) | the filter capacitor's voltage through the 1 ms temperature ramps, tt | model bench |
| ![phase noise](plots/phase_noise_tt.png) | phase noise at the 2.0 GHz output by source, tt (an estimate) | noise bench |

Each is drawn by its script in `scripts/` (`make plots`) from the sign-off run of 96ca96d (run ci9).
