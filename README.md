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
```

## Results

RESULTS_TABLE

Figures come from schematic simulation (no block is drawn yet). Rows of the model, noise budget, logic and flow
have no figure yet; they stand in `signoff/pending` with the reason, as does every row not met.

## Getting started

On a fresh machine of this project's kind (ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3), two commands
do all the set-up and work:

```
python3 -m pip install -r requirements.txt && make loop    # the main job: the transistor loop locking at typical
bash .ci/run                                                # installs what it needs, then the tests and the sign-off
```

`make loop` runs the loop bench at the typical corner and prints `locked = 1` when the loop holds lock by the
criterion below. `.ci/run` installs its packages and runs `make test`, which elaborates the whole netlist, runs the
measurement tests (pytest), runs `signoff run` on each configuration in `signoff/`, prints the open items of
`signoff/pending` and prints the minutes of every bench.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every row
of the specification from the benches' figures. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, which CI accepts while the design is being built.

## Blocks

| Block | File | Function |
|---|---|---|
| pfd | analog/pfd.spice | tristate phase-frequency detector, two resettable flip-flops and a delayed reset |
| cp | analog/cp.spice | current-steering pump, 100 µA each way, replica buffer, hold to vref09 |
| lpf | analog/lpf.spice | R1 29 kΩ res_high_po, C1 20 pF and C2 cap_mim_m3_1 |
| coil | analog/coil.spice | pi model, 1 nH differential, Q of 11 at 4 GHz and 27 °C |
| vco_core | analog/vco_core.spice | NMOS and PMOS cross-coupled pairs, 3-bit binary tail |
| capbank | analog/capbank.spice | 5-bit binary MIM bank and two compensation segments |
| varactor | analog/varactor.spice | AC-coupled NMOS inversion varactor in four sections with spread gate bias |
| comp_bias | analog/comp_bias.spice | compensation bias, neutral code 0, 4-bit slope |
| cml_div2 | analog/cml_div2.spice | CML divide-by-2, I and Q |
| cml2cmos | analog/cml2cmos.spice | CML-to-CMOS buffer, clk2g and clkdiv |
| tspc_div16 | analog/tspc_div16.spice | four TSPC divide-by-2 stages |
| tspc_div2 | analog/tspc_div2.spice | TSPC divide-by-2 for the 62.5 MHz tap |
| bias | analog/bias.spice | constant-gm core, pump current from an OTA on res_high_po, vref09 |

The upper levels `analog/vco.spice` and `analog/pll.spice` only instantiate these leaves.

## Benches

The benches are the command benches of `signoff/pll.toml`, all in `pllbench/bench.py`. Each builds its decks from
the corner's model header and the cell netlist that signoff supplies, and prints the corner and netlist kind in its
log.

| Bench | Work at each corner |
|---|---|
| vco | 32 bands at 0.35, 0.9 and 1.45 V; trim by the logic's rule from readouts at -40 and 105 °C; drift at -40, -10, 27, 65 and 105 °C on the bands nearest 3.90, 4.00 and 4.10 GHz; a mismatch sample computes only the band steps and the drift of the 4.0 GHz band |
| spur | pfd, cp, lpf and bias on transistors, closed through an oscillator of the gain measured at the corner; the spur from the control ripple at 125 MHz; Icp·R1 at -40, 27 and 105 °C and the control node's capacitance |
| loop | the band by the logic's search rule and the control voltage for 4.0 GHz, then the whole transistor loop from that preset with the reference leading by 300 ps, for 64 reference cycles |

The loop counts as locked when, over its last 20 reference cycles, every REF-to-FB edge offset is within 2 % of the
reference period and FB has exactly as many edges as REF. The block benches in `benches/blocks/` are run with
`make blocks CORNER=tt`.

## Working on it

| Command | What it does |
|---|---|
| `make bench BENCH=vco CORNER=ss_hot` | one bench at one corner, no mismatch |
| `make slice CORNER=ss_hot` | a timed 0.5 µs slice of the transistor loop |
| `make blocks CORNER=tt` | the block benches |
| `make plots` | the tuning-curve and lock plots in `doc/plots/` from the last sign-off run |

Design notes, with each failure met and its fix, are in `doc/design_notes.md`; the review of the plan is in
`doc/design_review.rst`.
