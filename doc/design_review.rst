Design review
=============

The plan was reviewed before any design work by reading it against the specification and working concrete
cases by hand, with no simulation. A second reading later added the cases C1 and C2. Each row gives the failing
case, its severity, the fix (or the reason for none), the test or run that covers it, and its state in this
tree. "Planned" means that the covering part is not built yet and the case stands on ``signoff/pending``.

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
     - run (spur bench); bandwidth rows planned
   * - R2
     - A 64-cycle TAP count as lock detector asserts lock with the pump off and misses slips below 125 MHz.
     - high
     - Lock detection samples TAP on REF's falling edge, 256 alternating samples for lock, first break for
       loss of lock; lock is judged on the loop's own edge criterion.
     - logic bench cases (pump disabled, varactor clamped in a ramp); the loop bench uses the edge criterion
       now.
     - edge criterion run (loop bench); logic planned
   * - R3
     - Keeping a bit on count > 512 leaves the band up to a step above 4.0 GHz, and a ramp at ss_hot from a
       0.855 V hold reaches 0.33 V.
     - high
     - One more window on code c + 1 and the nearer of c and c + 1 is kept; a final count more than 6 from
       512 sets search failed.
     - The loop bench's preset uses this search rule (pllbench/bench.py); logic bench sweep and model ramp at
       ss_hot later.
     - search rule run in the loop bench; logic and model planned
   * - R4
     - Bandwidth undefined and 1.9 MHz instead of 2.0 MHz with 27 kΩ, 12 pF, 0.8 pF.
     - high
     - Bandwidth is the open-loop unity-gain frequency; R1 29 kΩ, C1 12 pF, C2 0.78 pF including the vctrl
       node (analog/lpf.spice); the -3 dB frequency is printed beside it.
     - model bench bandwidth and margin rows.
     - filter built; model planned
   * - R5
     - A stopped TAP hangs the sequencer with hold asserted and lock stuck high.
     - medium
     - Windows timed on the logic clock; a late or zero count reads 0 and sets a failure flag.
     - logic bench with TAP held low and at a quarter rate.
     - planned
   * - R6
     - At a fixed vcomp the compensation device's threshold shift makes code 0 add 13 to 33 MHz of drift,
       and 15 codes of 6 MHz can't reach a 90 MHz drift.
     - medium
     - vcomp sits on a replica of the device's threshold, so code 0 is neutral; about 7 MHz a code; the trim
       clamps to 0 to 15 and fails only when the predicted drift at the clamped code exceeds 10 MHz.
     - vco bench figures ``drift_code0_with_comp_mhz``, ``drift_code0_without_comp_mhz`` and
       ``mhz_per_slope_code`` at every corner; trim cases in tests/test_measure.py; logic cases later.
     - run (vco bench); logic planned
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
     - node capacitance run; step agreement planned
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
     - planned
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
