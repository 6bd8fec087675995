# Behavioural loop model

The loop model is an ngspice deck that `pllbench/model.py` builds at each corner from block simulations of the
same corner. It runs the cold starts, the 1 ms temperature ramps and the phase step that the transistor loop is
compared on. Three Verilog-A blocks are compiled with OpenVAF into the bench's own work folder at run time and
loaded with `pre_osdi`. The detector and the divider delays are XSPICE gates, and the calibration logic runs through
d_cosim on Icarus.

| File | Block |
|---|---|
| vco.va | oscillator with its dividers: tank law, FB (VCO / 32) and TAP (VCO / 64) |
| pump.va | charge pump with its hold buffer |
| reference.va | 125 MHz reference clock |

## Oscillator

The frequency follows the tank's equation, f = 1 / (2π √(L C)), with L fixed at 1 nH and C the sum of four
parts:

| Part | Depends on | Fitted from |
|---|---|---|
| fixed | temperature (quadratic) | the 4.0 GHz band at 0.9 V, -40, 27 and 105 °C |
| bank | band bits b0 to b4, one capacitance a bit | bands 0, 1, 2, 4, 8 and 16 at 0.9 V and 27 °C |
| varactor | control voltage (quartic about 0.9 V), each coefficient quadratic in temperature | nine control voltages from 0.35 to 1.45 V on the band nearest 4.0 GHz at each temperature |
| compensation | slope code and capsel, linear in temperature | slope codes 0 and 15, and capsel 0, at the hold voltage at -40 and 105 °C |

The capacitances are effective values. Only their sum at each reading is measured, so a part can be negative.
Band 31 is read as well, as a check on the bank's additivity. The temperature input is a node whose voltage is
the temperature in °C, and code inputs switch at vdd / 2.

The phase is integrated with `idt` and FB and TAP are smooth functions of it, because OpenVAF gets cross, timer,
transition, idtmod and absdelay wrong. Each edge is resolved by `$bound_step`, which lands one time point 2 ps
past every rising and falling edge of FB, TAP and REF (reference.va does the same). The ADC bridges read an edge
only at the first time point beyond it, so without this the detector would see the edge up to a whole step late,
and with the pump quiet a step could span a whole low half and lose the edge.

## Pump and filter

The up and down currents are cubic in the control voltage and quadratic in temperature, fitted to DC sweeps of
the transistor pump on the bias block from 0.3 to 1.5 V at -40, 27 and 105 °C. Beyond that range each current
collapses towards its rail with a cubic knee, as the transistor pump does. With hold asserted the switches are
off and a 1 mS conductance holds the control node at vdd / 2. That conductance is an assumed value, not a
measured one.

A pulse of the transistor pump falls short of its static charge: pulses up to 100 ps deliver nothing, and from
450 ps on each falls short by an onset of 0 to 33 ps that depends on direction, control voltage and temperature.
`pllbench/pump_charge.py` drives lone and paired pulses of 450 to 900 ps into five held outputs at the three
temperatures, and each direction's onset is fitted as a quadratic in control voltage and temperature. The
detector's reset pulse (330 to 530 ps) keeps the loop's pulses in that range. Since every reference period brings
one pulse each way, the onsets enter `pump.va` as a current, the source current times its onset less the sink
current times its onset, over the period, while hold is off.

R1 follows the temperature node with a quadratic fitted to AC runs of the filter at the three temperatures. C1 and
C2 are read at 27 °C, and C2 carries the control node's own capacitance from the pump and varactor bench.

## Detector, dividers and logic

| Gate | Delay source |
|---|---|
| reference flip-flop | REF edge to up rising, transistor detector on its pump |
| feedback flip-flop | FB edge to down rising |
| reset through the AND gate | later output rising to both cleared |
| FB buffer | tank edge to FB rising, through cml_div2, cml2cmos and tspc_div16 on the running tank |
| TAP buffer | FB rising to TAP rising, tspc_div2 |

Every bridge and gate has an explicit delay (1 ps where no measured delay applies), because XSPICE defaults
to 1 ns.

The logic is compiled from `rtl/` into the work folder and driven from power-good. It runs in every cold start.
Note that d_cosim does not restart Icarus after `reset`, so each logic run needs a session of its own. A 1 ms
ramp through d_cosim costs several times the loop's own CPU time, so the ramps replay the codes and hold that
the logic set in the cold start at their starting end. While it tracks the logic changes no output, so the
RTL then runs in plain Icarus (rtl/bench/ramp_judge_tb.sv, pllbench/ramp_judge.py) on each ramp's recorded REF,
TAP, up and dn, and its lock and unlock flags judge the ramp. The same judge is checked against d_cosim on every
cold start. A planted case turns the pump off and drives 1 µA into vctrl after lock, so that FB leads and only
the RTL's TAP-edge sample can see it; the RTL must raise unlock.

The logic's failure cases also run through d_cosim on the model loop at 27 °C, one session each, and are judged as
the logic bench judges them (`logic_case_failures`):

| Case | Set-up | Must hold |
|---|---|---|
| search out of range | band 31 at 4.06 GHz at the hold voltage | search done and failed on band 31, no lock or unlock for 2,000 logic cycles |
| pump off at release, above and below | pump inputs low, the searched band 6 MHz off 4.0 GHz | residual of at least 5 MHz, no lock for 4,000 logic cycles after release |
| pump off in lock | pump inputs low and 1 µA into vctrl 200 cycles after lock | lock falls and unlock rises within 62 logic cycles |

In the out-of-range case the loop itself phase-locks, since the varactor reaches 4.0 GHz on band 31, so the case
shows that a failed search keeps the lock flag low on a loop that is really locked.

## Runs and figures

Lock time is counted from power-good to the later of the lock flag and the loop's edge criterion (every
REF-to-FB offset within 2 % of the period to the end of the run, with equal edge counts). A ramp's unlocks
are its cycle slips (the difference between REF and FB edge counts after lock) plus its loss-of-lock events.
Bandwidth and phase margin come from `pllbench.linear.Loop` at the filter capacitor's voltage and temperature
every 10 µs through both nominal ramps, with the detector and divider delays added to the zero-order hold.

For the loop bench, `step_response(setup, model, state)` starts the model from a state at the step (band,
control voltage, filter capacitor voltage, temperature, slope code and capsel), with the reference leading the
feedback by 300 ps. It returns the control voltage against time from the first reference edge after the step.
