Design review
=============

The plan was reviewed before any design work by reading it against the specification and working concrete
cases by hand, with no simulation. A second reading later added the cases C1 and C2. The first transistor loop
was then reviewed by rerunning its own decks (R10 to R15, R21 to R23), and the updated plan once more by hand
(R16 to R20). The tree with the logic, the model and the drawn capbank was rerun with its own decks and cases at
limits (R24 to R35, R41), and the fixes were read once more by hand (R36 to R40). The complete specification was
then reviewed with its CI timed on a clean clone and with readers on the benches, the model and noise arithmetic,
and the oscillator and pump netlists (R42 to R50). The whole-block sign-off was read by one more reviewer, with
its CI timed on a clean clone (R51 to R57). A reading of the top level's pins against the logic's ports added
R58, and one of the datasheet's calibration steps R59. Each row gives the failing
case, its severity, the fix (or the reason for none), the test or run that covers it, and its state in this
tree. "Pending" means that the covering part is not built yet or misses, and the case stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A pump current from the constant-gm core makes Icp·R1 move from 0.62 to 1.59 of typical over
       process, resistor corner and -40 to 105 °C, so both bandwidth rows fail.
     - high
     - The pump current comes from an OTA that forces vref09 across a res_high_po resistor of R1's width
       (analog/bias.spice), so Icp·R1 follows vdd alone.
     - spur bench figures ``icp_r1_m40_v``, ``icp_r1_27_v``, ``icp_r1_105_v`` at every corner; the model's
       bandwidth rows later.
     - run (spur bench, model bench bandwidth rows at every corner)
   * - R2
     - A 64-cycle TAP count as lock detector asserts lock with the pump off and misses slips below 125 MHz.
     - high
     - Lock detection samples TAP on REF's falling edge, 256 alternating samples for lock, first break for
       loss of lock; lock is judged on the loop's own edge criterion.
     - logic bench cases (pump disabled, varactor clamped in a ramp); the loop bench uses the edge criterion
       now.
     - run (loop bench edge criterion; logic bench; superseded by R16)
   * - R3
     - Keeping a bit on count > 512 leaves the band up to a step above 4.0 GHz, and a ramp at ss_hot from a
       0.855 V hold reaches 0.33 V.
     - high
     - One more window on code c + 1 and the nearer of c and c + 1 is kept; a final count more than 6 from
       512 sets search failed.
     - The loop bench's preset uses this search rule (pllbench/bench.py); logic bench sweep and model ramp at
       ss_hot later.
     - run (logic bench band_sweep; the benches' search; model ramps at every corner); the ss_hot ramp with a
       35 MHz step and Kvco -20 % not run
   * - R4
     - Bandwidth undefined and 1.9 MHz instead of 2.0 MHz with 27 kΩ, 12 pF, 0.8 pF.
     - high
     - Bandwidth is the open-loop unity-gain frequency; R1 29 kΩ, C1 12 pF, C2 0.78 pF including the vctrl
       node (analog/lpf.spice); the -3 dB frequency is printed beside it.
     - model bench bandwidth and margin rows.
     - run (model bench ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``, ``f3db_*``)
   * - R5
     - A stopped TAP hangs the sequencer with hold asserted and lock stuck high.
     - medium
     - Windows timed on the logic clock; a late or zero count reads 0 and sets a failure flag.
     - logic bench with TAP held low and at a quarter rate.
     - run (logic bench cases tap_low_* and tap_quarter_*)
   * - R6
     - At a fixed vcomp the compensation device's threshold shift makes code 0 add 13 to 33 MHz of drift,
       and 15 codes of 6 MHz can't reach a 90 MHz drift.
     - medium
     - vcomp sits on a replica of the device's threshold, so code 0 is neutral; about 7 MHz a code; the trim
       clamps to 0 to 15 and fails only when the predicted drift at the clamped code exceeds 10 MHz.
     - vco bench figures ``drift_code0_with_comp_mhz``, ``drift_code0_without_comp_mhz`` and
       ``mhz_per_slope_code`` at every corner; trim cases in tests/test_measure.py and the logic bench.
     - run (vco bench, trim bench, logic bench trim cases)
   * - R7
     - With band 31 at 3.65 GHz and the full MIM spread, the varactor reaches only 56 MHz on band 31 at
       ss_hot.
     - medium
     - Band centres 3.78 to 4.40 GHz at typical, budgeted with the full MIM spread.
     - vco bench rows ``tune_up`` and ``tune_down`` at ss_hot and ff_cold.
     - run (vco bench)
   * - R8
     - The time of peak of the cycle-averaged control voltage moves 18 % for a 12 % change of C2, and the
       model leaves out about 0.15 pF on the vctrl node.
     - medium
     - The model adds the vctrl node's measured capacitance; the step metric uses peak excursion, 50 % rise
       and 10 % settling time.
     - spur bench figure ``vctrl_node_ff``; ``step_agreement`` with and without the node capacitance later.
     - run; ``step_agreement`` misses (pending) and was not run without the node capacitance
   * - R9
     - The plan's CPU minutes do not add up, and the transistor loop can take 9 to 35 minutes a corner.
     - medium
     - Budget in CPU-minutes; mismatch samples compute only their rows; a timed 0.5 µs slice at ss_hot
       decides between the whole transistor loop and the two-run form.
     - ``make slice CORNER=ss_hot``, recorded in the design notes; CI prints each bench's minutes.
     - run
   * - C1
     - The trimmed slope code is not in place when pgood starts the band search at power-up, so either the
       search is done at the wrong slope (frequency moves about 45 MHz when the code is written) or it is
       done twice (about 110 µs against 70 µs).
     - high
     - The logic gets preset inputs for slope, capsel and tail, loaded at reset and valid before the
       sequencer starts; the model's cold start and ramps begin from reset through them.
     - logic bench and model cold start, once built.
     - run (preset inputs in rtl/pll_logic.sv; model cold starts through d_cosim)
   * - C2
     - Scaling the whole weak-inversion gate-source voltage by the slope code shifts the tank by about
       260 MHz at every temperature and saturates the capacitor.
     - high
     - comp_bias scales only the difference between that voltage and a temperature-flat voltage equal to it
       near 30 °C, so all codes meet at mid-range (analog/comp_bias.spice). The remaining shift of the
       compensation capacitance is budgeted in the band plan. The codes meet near 29 °C at tt, but near 63 °C
       at ss_hot and -4 °C at ff_cold, because the flat voltage follows vdd; a flat voltage that tracks the
       threshold instead is open with compensation_centre.
     - comp_bias block bench (vcomp against temperature and code); vco bench drift and trim figures.
     - run
   * - R10
     - The oscillator benches read the tank 10 to 16 ns after a fresh start, 31.0 MHz below its 100 to 110 ns
       reading at -40 °C and 8.2 MHz at 105 °C (tt), so the vco rows, the trim and the presets were early.
     - high
     - vcomp is driven by a 360 µA follower that absorbs the start-up charge, and the tail pass switches are
       30 Ω (analog/comp_bias.spice, analog/vco_core.spice). The remaining common-mode settling sets a 56 ns
       first reading, and later points are stepped in one run with stays by the bank units and control volts
       switched (pllbench/bench.py).
     - vco bench figure ``settle_error_mhz`` at every corner, held to 0.5 MHz by the row and goal
       ``settle_error`` of signoff/pll.toml.
     - run; readings at 8 ns not reached (design notes)
   * - R11
     - The trim chose code 0 at every corner and sample, so the compensation had never been shown to trim.
     - medium
     - On settled readings the code-0 drift is negative; the code-0 resistor of comp_bias went from 420 kΩ to
       20 kΩ, so the trim lands at codes 5 to 7.
     - vco bench ``trim_code``, ``drift_code0_with_comp_mhz``, ``drift_code0_without_comp_mhz``,
       ``mhz_per_slope_code``; trim bench rows ``trim_acts`` and ``slope_step``.
     - run
   * - R12
     - The transistor loop's vctrl carries 56 mV of 8 GHz ripple that the spur bench does not see.
     - low
     - None in the circuit: the tank's own sidebands are far below the spur limit.
     - loop bench ``sideband_125_dbc`` and ``sideband_250_dbc`` from the tank's crossings over the last 20
       cycles, beside the spur bench's ``ref_spur_dbc``.
     - run
   * - R13
     - Every bench log said "schematic", whatever its netlist was.
     - low
     - The benches compare each cell of the netlist with its schematic in analog/ and print the kind
       (pllbench/spice.py ``netlist_kind``).
     - tests/test_decks.py; every bench log, which now reads "extracted or other netlist of capbank" on the
       drawn bank.
     - run
   * - R14
     - The sign-off took 36 minutes before the model, logic and trim benches existed, with the vco bench at 23 to
       26 minutes a corner.
     - medium
     - Staircase readings, a band search that starts at the plan's band, KLU for the transistor decks, the loop
       bench's model fitted on its own band, CPU minutes printed by every bench; then eight machine-wide ngspice
       slots with the transistor loop first in the queue, the held start and the step in one run, and the
       off-code ramp one way.
     - CI's printed bench minutes.
     - met against the 60 minutes asked: 45.9 minutes on fe84fda (76 on a9bc21e), then 68.0 on 03c8212 once
       the quadrature path and the pump's pulse fit were added, and 54.2 on eb295d1 after the buffers' input
       stand-in in the oscillator runs; on a machine three times slower, 158 minutes on fe2562d and then 101.6 on
       08297bf, with runs shared between benches and comp_bias held in every oscillator staircase; the aim of 45
       minutes stays open (pending ci_minutes, see R41)
   * - R15
     - At ff, 1.71 V, 105 °C with passives high the loop overshoots to -164 ps and ends at -97 ps, still moving.
     - medium
     - The oscillator's creep is removed (R10). The equal-phase charge at fast and hot (3.5 fC a cycle) came from
       a 3.1 % up/down mismatch, which the idle twins also turned into the hold buffer's 12 mV offset; a replica
       servo now matches the source to the sink within 0.25 % (analog/cp.spice), and the charge is 0.5 fC.
     - loop bench ``offset_drift_ps``; the crossing run recorded in the design notes.
     - fixed in part: the crossing now settles (drift -1.0 ps) at -54 ps, against -21 ps in the spur bench; the
       gap between the two benches is not explained (pending pump_offset_fast_hot)
   * - R16
     - Lock detection by TAP samples sees cycle slips only, so a loop with the pump off reads as locked.
     - high
     - up and dn are sampled 1 ns after REF's rising edge and also 1 ns after TAP's rising edge, because the REF
       sample alone never sees FB leading (rtl/lock_detect.sv).
     - logic bench cases pump_off_release and pump_off_lock.
     - run
   * - R17
     - A compensation of the wrong sign fails its trim and keeps code 0, whose drift passes the 20 MHz row.
     - medium
     - A short trim bench with rows and goals on ``trim_failed`` and ``mhz_per_slope_code``; clamp cases at 112
       and 120 MHz.
     - fault tests/faults/comp_sign.patch against ``slope_step``; logic bench cases trim_clamp_pass and
       trim_clamp_fail.
     - run
   * - R18
     - The step comparison started from a creeping oscillator.
     - high
     - The loop bench holds vctrl at the preset through 1 kΩ for 150 ns with the reference following FB, then, in
       the same run, puts the reference on the last held edge, releases vctrl and steps the reference by 300 ps;
       the model is offset to the tank's frequency in its loop and starts from vctrl's average at the release.
     - loop bench ``step_error_pct`` at every corner.
     - run; met on the extracted bank: 15.5, 19.9 and 11.3 % at tt, ss_hot and ff_cold (run of a9bc21e)
   * - R19
     - A Kvco fitted from three control voltages is 10 % low at 0.9 V and up to 20 % high at the ramps' ends.
     - medium
     - The model fits the varactor term to nine or more control voltages at each temperature.
     - model bench ``kvco_fit_mhz_per_v`` beside ``kvco_transistor_mhz_per_v``.
     - run
   * - R20
     - The plan's CI budget did not add up to the measured minutes.
     - high
     - Budget in CPU minutes from measured runs; see R14.
     - CI's printed bench minutes.
     - run
   * - R21
     - The cp, cml_div2 and cml2cmos block benches ran on ideal bias currents.
     - low
     - Each bench is fed from the bias block (the pump bench one bias block per pump copy).
     - ``make blocks`` at tt, ss_hot and ff_cold: Icp·R1 2.906, 2.958 and 3.004 V at tt, within 0.03 % of the
       spur bench.
     - run
   * - R22
     - The bias block bench failed under ``make blocks`` on measures that fail by design.
     - low
     - Settling is computed from the vectors.
     - ``make blocks`` at tt, ss_hot and ff_cold, 0 failed.
     - run
   * - R23
     - vcomp's noise (183 nV/√Hz at 1 MHz) through its -0.50 MHz/mV gain is 2.6 ps of jitter on its own.
     - high
     - comp_bias closes its loop on a replica follower and feeds the output follower through two RC sections
       outside the loop: 4.4 nV/√Hz at 1 MHz.
     - trim bench ``comp_jitter_ps`` held to 0.3 ps at tt by the row and goal ``comp_jitter``.
     - run
   * - R24
     - A one-cycle pgood low in lock reruns the whole sequence: lock is lost for 60.9 µs and unlock never rises.
     - high
     - pgood lows shorter than 64 logic cycles are ignored; a longer low returns to idle. Every fall of lock
       that no search or readout command caused sets unlock.
     - logic bench cases pgood_glitch_lock (1- and 60-cycle lows) and pgood_drop_lock (a 200-cycle low).
     - run
   * - R25
     - TAP stopped for 309 cycles inside a monitor window and resumed: the next window reads stale counts and
       lock returns.
     - high
     - The counter's done resets high; a window is armed when done is seen high after its start and counts
       only once done then falls, else it reads 0.
     - logic bench case tap_stall_monitor (six stop points and a 525-cycle stop).
     - run
   * - R26
     - After a failed search (TAP 1.5 times fast, band 31) lock rises for 313 cycles.
     - medium
     - A failed search bars lock until the host writes the band or the logic starts from manual codes;
       search failed stays set.
     - logic bench case search_out_of_range (lock low for 32 µs although the detector locks).
     - run
   * - R27
     - When no bit is kept, band 0 wins the final window without a comparison with band 1.
     - medium
     - Band 1's count is kept and compared with band 0's in the final window.
     - logic bench case band_one_nearer (both orders).
     - run
   * - R28
     - Readouts at 1.5 times the expected count pass the trim and overwrite the slope code.
     - low
     - A readout outside 0.85 to 1.15 of 65,536 fails the trim and keeps the code, in rtl/trim_rule.sv and in
       the benches' ``measure.trim``.
     - logic bench cases trim_readout_low and trim_readout_high; the trim case file's boundary rows.
     - run
   * - R29
     - The ramps count unlocks with a Python copy of the detector, which lacks the TAP-edge sample and the
       512-cycle monitor.
     - medium
     - The RTL judges each ramp from its recorded REF, TAP, up and dn in plain Icarus.
     - ramp_unlocks from the RTL's flags (pllbench/ramp_judge.py, rtl/bench/ramp_judge_tb.sv), the judge
       checked against d_cosim on every cold start; a planted loss (R40).
     - run: ramp_unlocks 0 from the RTL at every corner (sign-off run of 03c8212)
   * - R30
     - step_agreement is 19.87 % at ss_hot and 23.0 % at a hot crossing, set by the 50 % rise.
     - medium
     - The model's pump carries an onset a direction, fitted to the charge that 450 to 900 ps pulses deliver on the pump (pllbench/pump_charge.py); pulses up to 100 ps deliver nothing, and the detector's reset pulse keeps the loop's pulses above 330 ps.
     - step_agreement at every corner, aim 10 %.
     - pending (model_pump_charge): the onsets are in the model; 15.9, 19.7 and 12.9 % at tt, ss_hot and ff_cold with the model's step converged (loop bench of the clean-clone run of fe2562d), three attempts in the design notes
   * - R31
     - The locked loop sits 25 to 39 ps below the spur bench's static offset, with sidebands 29 dB higher.
     - medium
     - Found with ``make ripple``: the step's tail (C1 still settling, 14 to 17 ps), tspc_div16's slow FB edge at the detector (10 to 18 ps) and the ripple at the pump's switches (3 to 6 ps). FB is now buffered to REF's edge rate; the loop bench prints the tail and the offset less it. Three cures of the ripple were tried and dropped (design notes).
     - the loop bench's final offset against the spur bench's at every corner.
     - pending (pump_offset_fast_hot): final offset -11.3, -7.5 and -18.7 ps, less the step's tail +4.8, +6.7 and -0.9 ps, against the spur bench's +3.0, +4.3 and -0.0 ps (sign-off run of 08297bf)
   * - R32
     - ``make loop`` stops on a fresh clone: the capbank's extraction is not built.
     - medium
     - ``make loop`` and ``make bench`` depend on the layout and its merged extraction.
     - the README's two commands on a clean clone with an empty HOME (design notes).
     - run: ``make loop`` locks (locked=1) and ``.ci/run`` passes on clean clones
   * - R33
     - CI took 76 minutes; the pump-mirror fault reran the model bench at three corners.
     - medium
     - The fault aims at the project row ``bandwidth_tt`` (model.bw_min_mhz at tt alone, with a goal); the
       locked rows stand longest bench first.
     - CI's printed bench minutes.
     - run: the fault reads 0.68 MHz on bandwidth_tt and is caught; one model bench of 6.5 minutes
   * - R34
     - Lock time at tt covers only the search path without the extra window.
     - low
     - None needed for the row. The datasheet gives both paths (about 52 and 61 µs).
     - datasheet, start-up and calibration.
     - done
   * - R35
     - pllbench/model.py is a fifth of the code, and it and pllbench/bench.py import each other.
     - low
     - The model is pllbench/fit.py (block measurements, the law and the loop bench's step helpers), pllbench/loopdeck.py (decks) and pllbench/model.py (the bench), with the oscillator in pllbench/oscillator.py below them.
     - no two modules import each other; the model bench's figures unchanged.
     - run: the model, trim and loop benches at tt printed the same figures after the split; tests/test_imports.py fails on any import cycle
   * - R36
     - R33's first fix left no circuit fault on a row of the model.
     - high
     - The pump-mirror fault fails the model row ``bandwidth_tt``.
     - fault tests/faults/pump_mirror.patch.
     - run
   * - R37
     - The logic through d_cosim in every ramp would cost about 22 CPU-minutes a corner.
     - medium
     - The RTL runs in plain Icarus on the ramps' recorded waveforms (R29).
     - the model bench's printed minutes.
     - run: the ramps' RTL judge takes 0.38 to 0.49 CPU-minutes a corner; the model bench took 18.4, 17.9 and 19.2 CPU-minutes at tt, ss_hot and ff_cold before this tree's additions and 27.9, 27.7 and 31.5 with them (sign-off run of 03c8212: edge-bounded clocks, the pump's pulse deck, the logic cases and the quadrature buffer), and 23.0, 22.3 and 26.1 after the buffers' input stand-in and the pump's runs side by side (sign-off run of eb295d1)
   * - R38
     - After a failed search the lock bar would never release under manual codes.
     - medium
     - A band write or a start from manual codes releases the bar.
     - logic bench case search_failed_band_write (lock 2.3 µs after the write).
     - run
   * - R39
     - A ripple cure that adds a pole between the filter and the varactors can cost phase margin that the model
       does not see.
     - medium
     - A pole above 100 MHz, or the pole in the model's filter; phase_margin and step_agreement rerun at three
       corners.
     - phase_margin and the loop bench's offset at every corner.
     - run: no pole was added between the filter and the varactors; phase margin 54.3, 51.9 and 56.0° and step_agreement 15.5, 19.1 and 12.1 % (sign-off run of 03c8212)
   * - R40
     - A mid-ramp loss with the pump off never tests the TAP-edge sample.
     - medium
     - Pump off and 1 µA into vctrl, so FB leads within 1 µs; the RTL's unlock must rise.
     - the model bench's planted case, held by the project row ``ramp_loss_flagged`` (at least 1).
     - run (1 at every corner, sign-off run of 03c8212): the RTL drops lock and raises unlock after the pump stops; the model's clocks now land a time point past every edge, so the planted deck needs no extra clock
   * - R41
     - Under load the bank bench at ff_cold timed out at 30 minutes behind the pll benches' ngspice slots.
     - high
     - The bank bench windows its bands around the band that the search keeps (one sweep of 17 bands at
       every corner, 26 oscillator points and 6.5 CPU-minutes at ff_cold alone); every bench's time-out is at
       least twice its worst wall time in CI; CI prints each bench's wall minutes beside its time-out.
     - CI's printed bench minutes, every bench under half its time-out.
     - run: 54.2 minutes on a clean clone of eb295d1 (45.9 on fe84fda, 68.0 on 03c8212), every bench under half
       its time-out, both configurations SIGNOFF PASS; the aim of 45 minutes stays open (pending ci_minutes); on a slower
       machine the run of fe2562d took 2 hours 20 minutes for its rows and its noise bench at ss_hot timed out at
       60 minutes, so the loop, model, noise and vco time-outs are now twice that run's worst wall times; on the
       same machine the clean-clone run of 08297bf took 101.6 minutes, both configurations SIGNOFF PASS, every
       bench under half its time-out
   * - R42
     - Benches took each other's ngspice runs (137 of the rows' 564 runs in the sign-off run of 08297bf), so a
       figure could come from another bench's run.
     - high
     - The shared runs are gone. Every bench runs every deck that its figures need. Where the trim and
       quadrature rows read the vco bench's own runs, they now take the vco bench's figures, and the trim bench
       runs at tt alone, for comp_jitter and for the compensation-sign fault (slope_step_tt).
     - every bench's ngspice runs, listed with their CPU seconds in its runs.txt and counted in CI's bench
       minutes; tests/test_decks.py.
     - run: the clean-clone run ci9 of 96ca96d, both configurations SIGNOFF PASS, every run its own bench's
       (385 ngspice runs of the pll rows and 11 of the bank bench, 314.6 CPU-minutes); the sign-off's minutes stay open (pending ci_minutes)
   * - R43
     - comp_bias was held at an operating point in every oscillator staircase, so the drift and trim rows were
       judged with an ideal source in place of part of the block that carries the compensation.
     - high
     - Every oscillator deck simulates the whole comp_bias. A redesign with 29 of its 66 MOSFETs met every
       figure that it moves but is held back, since it gives every later device other mismatch draws and the
       I/Q skew's spread then showed on one sample (pending iq_skew_spread).
     - the vco and trim benches at every corner; tests/test_decks.py checks that an oscillator run instantiates
       the whole vco.
     - run: the vco bench at tt on the whole block read every figure of the held run of 08297bf to its fourth
       digit (run vco_tt_base); see the design notes, sections Compensation bias and Quadrature output
   * - R44
     - The clock buffers and tspc_div16 behind cml_div2 are capacitors and mirror diodes in the tank's runs.
     - low
     - None needed. The oscillator meets its real next stage, cml_div2, and the stand-in is the stage after it,
       which scripts/buffer_standin.py shows leaves the tank within 0.013 to 0.041 MHz at a 2.5 ps step. Every
       deck whose figure depends on the buffers or dividers keeps them as transistors. The bias block's pump
       output ends in a diode in the oscillator decks, and scripts/pump_bias_standin.py shows that the whole pump
       there moves no reading by 0.1 kHz at tt and ss_hot.
     - scripts/buffer_standin.py and scripts/pump_bias_standin.py, recorded studies outside CI.
     - run (studies recorded in the design notes, section Oscillator settling; runs pump_bias_tt and
       pump_bias_ss_hot for the pump's bias line)
   * - R45
     - The noise bench read the coil from analog/coil.spice and took the schematic capbank, so a fault in either
       would not reach the jitter row.
     - medium
     - Both come from the netlist that signoff supplies. The bank's plates and compensation gates are found by
       their connections, since the extraction renames them.
     - tests/test_isf.py (a changed coil in the supplied netlist changes q_max; a netlist without one fails) and
       tests/test_noise.py (the bank's nodes on the schematic and on an extraction-like copy).
     - run: the noise bench on the extraction gives 0.845, 1.065 and 0.670 ps at tt, ss_hot and ff_cold (run ci9),
       as before
   * - R46
     - The pump's band-limited noise is scaled by the on-time instead of its square.
     - medium
     - Open: the pump's .noise split by element, each term scaled by its bandwidth against the pulse.
     - a seeded transient with the measured spectrum injected at the servo's node.
     - pending
   * - R47
     - The step comparison cannot see the loop's damping.
     - high
     - The loop bench prints step_damping_error_pct beside step_error_pct: the worse of the undershoot's
       difference from the transistor loop's and the rms difference of the cycle-averaged responses over the
       peak. It joins step_error_pct once the model is mended to agree; the model is not mended yet.
     - tests/test_measure.py (C1 halved 65 %, Kvco 1.7 times 112 %, a response against itself 0, missing and
       garbled responses fail); the loop bench at tt reads 26.2 % (undershoot 4.37 mV against 3.22 mV).
     - pending (step_damping, model_pump_charge)
   * - R48
     - The oscillator sits about 23 dB above its Leeson estimate, from the tail's bias noise.
     - medium
     - Open: the tail's gate filtered after the bus, and the amplitude-to-frequency conversion reduced.
     - the noise bench's free-running L(1 MHz) and tail check at three corners.
     - pending
   * - R49
     - Phase margin has 1.9° to spare at ss_hot.
     - medium
     - Open: a first attempt (the pump at 200 µA, R1 14.5 kΩ, C1 40 pF) gives 62.9° at ss_hot on the model
       bench, but the step comparison then reads 28.6 % there, so it waits for the model's pump.
     - phase_margin and the bandwidth rows at every corner, and a project goal of 60°; the model and loop
       benches at ss_hot and the loop bench at two crossings on the attempt's branch (design notes, Loop).
     - pending (phase_margin_60)
   * - R50
     - tests/faults/pump_mirror.patch named bandwidth_low in its opening lines, while the fault is aimed at
       bandwidth_tt.
     - low
     - Its opening lines name bandwidth_tt.
     - the fault's own run in the sign-off.
     - run (caught on bandwidth_tt in run ci9)
   * - R51
     - The 29-MOSFET comp_bias, better on its own figures, was held back because it gives the I/Q path other
       mismatch draws, and the I/Q goal passed on lucky draws (a die outside ±2 ps about once in six).
     - high
     - The block is merged and judged on its own figures, with mult on every multi-unit device (its 24-unit
       resistor sink included) and each PMOS well that is not on vdd loaded with its junction to the substrate
       (capacitance and 105 °C leakage from the kit's ps2nw model). No instance was reordered. The I/Q samples read
       what they read, and iq_skew_mismatch is listed with the spread and its odds.
     - the comp_bias block bench (start-up from a supply ramp, en dropped and raised), the vco bench at three
       corners, the trim bench at tt, and the six samples.
     - pending (iq_skew_mismatch: samples 4 and 6 read +2.75 and +2.09 ps; every figure of comp_bias met, see
       the design notes, section Compensation bias)
   * - R52
     - The single-run impulse-sensitivity function had no guard against the carrier's drift (0.5 MHz accepted,
       about 0.63 in Γ).
     - medium
     - Each kick is read against a settling frequency ramp fitted over the whole quiet stretch up to the pause.
       The run fails where the fit leaves more than 0.02 open in Γ, or where a kick's corner is not a time point.
     - tests/test_isf.py (a known ramp recovered within 0.02, a drift over the limit and a missing corner fail);
       the noise bench at three corners.
     - run: drift_bias 0.0068, 0.0101 and 0.0070 at tt, ss_hot and ff_cold, jitter 0.8453, 1.0646 and
       0.6687 ps (noise bench runs of the branch measures)
   * - R53
     - The spur's settling figure was solver tolerance, and its tone took no trend out.
     - low
     - A least-squares line through the period means is taken out of the window before the tone. The spur
       deck was rerun for 6000 ns at the 100 ps bound at three corners and at reltol 1e-5 at tt and ss_hot, and
       the comment beside its 4000 ns restated from those runs.
     - tests/test_measure.py (a tone on a ramp reads within 0.1 dB of the same tone without it); make
       spur-settling.
     - run: the 4000 ns reading lies within 0.03, 0.23 and 0.03 dB of the 6000 ns one; reltol 1e-5 moves it by
       +1.0 and -2.3 dB at tt and ss_hot (pending spur_solver_tolerance)
   * - R54
     - The mult test held only the MOSFETs of analog/ to mult = m.
     - low
     - It now covers every multi-unit kit instance (MOSFETs, res_high_po and MIM capacitors) in analog/,
       benches/blocks/ and the SPICE of every deck and fixture builder, and fails on a builder that it does not
       build.
     - tests/test_kit.py
     - run: nothing in the tree lacks mult
   * - R55
     - The design notes, README, datasheet and pending list gave a quadrature bench that no longer exists, a
       spread of 1.46 or 0.96 ps and odds of one die in nine or twenty-five.
     - low
     - Rewritten from the runs that made them: the vco bench reads the skew, the spread is 1.41 ps, and about
       one die in six lies outside ±2 ps.
     - reading of the documents
     - done
   * - R56
     - The machine's yardstick moved with the design and with the machine's noise.
     - medium
     - A 56 ns oscillator deck frozen with the cells and deck builder of 56d298b (scripts/yardstick.spice, with
       its generator) runs as eight copies at once before the sign-off. Their median names the machine, and the
       bench minutes state the sign-off's cost in loaded reference runs.
     - tests/test_yardstick.py (the deck is the frozen commit's own, whatever analog/ holds); CI prints the median.
     - run: run ci12 printed a median of 20.81 CPU seconds (19.36 to 25.05) and the sign-off's cost of 844
       loaded reference runs against the aim of 620 (pending ci_minutes)
   * - R57
     - The pump-mirror fault reran the whole model bench at tt (31 runs, about 25 CPU-minutes).
     - medium
     - The preset bench (tt alone) measures the pump on its bias block as transistors and the preset band's
       Kvco from two settled readings, and gives the loop model's bandwidth and margin at the preset from the
       model's own linearised loop. The fault is aimed at its row bandwidth_preset.
     - tests/test_preset.py; the fault's run in the sign-off.
     - run: caught in run ci12's fault stage (bandwidth_preset 0.679 MHz under the fault, 2.066 clean), 2.0 CPU-minutes against 25.2 in
       run ci11
   * - R58
     - pll had no up and dn pins, so the logic's lock detector read them tied low and raised lock at any
       phase error.
     - high
     - lockbuf drives up and dn as pins, loaded as the logic loads them.
     - tests/test_pins.py
     - done
   * - R59
     - The datasheet allowed readouts from two power-ups, which may search two bands, and named no tail code
       (code 7 misses tune_down).
     - medium
     - Both readouts in one power-up and band; tail code 4 for new parts.
     - the datasheet
     - done
