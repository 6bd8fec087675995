"""Decks of the oscillator, spur and loop benches."""

import re


CODE_PINS = ["b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "s0", "s1", "s2", "s3", "cc0", "cc1"]
REFERENCE_HZ = 125e6
DIVIDE = 32
# KLU runs the loop deck a third faster and the oscillator decks an eighth, with the same waveforms to 1e-7
OPTIONS = ".options method=trap reltol=1e-4 klu"


def save_card(*expressions):
    """A .save card of every node voltage and branch current that the given output expressions read.

    Without one, ngspice keeps every node of the circuit at every time point: an oscillator staircase then held
    446 MB against 170 MB and took 4 to 11 % more CPU time, for the same readings to every digit."""
    vectors = []
    for text in expressions:
        for vector in re.findall(r"\b[vi]\([^()]*\)", text):
            if vector not in vectors:
                vectors.append(vector)
    if not vectors:
        raise ValueError(f"no node or branch to save in {expressions}")
    return ".save " + " ".join(vectors)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# a bias output ended in a diode, as the input mirror of the block that it feeds would end it
BIAS_DIODE = "sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def diode_loads(names, prefix="xload", ground="0"):
    """A diode load on each named bias line, one instance line each."""
    return "\n".join(f"{prefix}{name} {name} {name} {ground} {ground} {BIAS_DIODE}" for name in names)


def code_levels(band, tail, slope, capsel):
    """Pin levels, 0 or 1, of every code pin."""
    return dict(zip(CODE_PINS, bits(band, 5) + bits(tail, 3) + bits(slope, 4) + bits(capsel, 2)))


def code_sources(levels):
    return "\n".join(f"v{pin} {pin} 0 dc {{vdd*{level}}}" for pin, level in levels.items())


def kick(positive, negative):
    """A differential charge of 60 fC into the tank, which starts it without moving its common mode."""
    return f"ikick {positive} {negative} pulse(0 1m 0.1n 10p 10p 50p 1)"


# Each clock buffer's input where a bench reads the tank alone: its mirror diode on its bias line, and per input
# pin the capacitance that leaves the tank within 0.04 MHz of the same staircase with both buffers (bands 11 to 15
# at 0.35 to 1.45 V; tt, ss_hot and ff_cold at a 2.5 ps step; scripts/buffer_standin.py). Its CMOS stages'
# fast edges cost an oscillator run about a fifth of its CPU time.
BUFFER_INPUT_FF = 62
BUFFER_MIRROR = "sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def oscillator_fixture(control="dc 0.9", feedback_divider=True, buffers=True):
    """The oscillator loaded by its divider and both buffers, fed by the bias block, as in the loop.

    Without the feedback dividers, clkdiv and clkdiv_q carry the divider's clock input instead: 11 fF, the charge
    that tspc_div16's clock pin draws a 2 GHz edge at tt, wire load included. The tank reads within 0.01 MHz of the
    same run with the dividers, and the run is about a quarter faster. Without the buffers, which implies no
    dividers, cml_div2's outputs carry the buffers' inputs (BUFFER_INPUT_FF) and the buffers' bias lines their
    mirror diodes."""
    if not buffers:
        c = f"{BUFFER_INPUT_FF}f"
        loads = "\n".join([f"cbufferip ip 0 {c}", f"cbufferin in 0 {c}", f"cbufferqp qp 0 {c}", f"cbufferqn qn 0 {c}",
                           f"xbuffermirror ibias_buf ibias_buf 0 0 {BUFFER_MIRROR}",
                           f"xbuffermirrorq ibias_bufq ibias_bufq 0 0 {BUFFER_MIRROR}"])
    elif feedback_divider:
        loads = """xbuf ip in clk2g clkdiv ibias_buf vdd 0 cml2cmos
xbufq qp qn clk2g_q clkdiv_q ibias_bufq vdd 0 cml2cmos
xd16 clkdiv fb vdd 0 tspc_div16
xd16q clkdiv_q fb_q vdd 0 tspc_div16
cphy clk2g 0 100f
cphyq clk2g_q 0 100f"""
    else:
        loads = """xbuf ip in clk2g clkdiv ibias_buf vdd 0 cml2cmos
xbufq qp qn clk2g_q clkdiv_q ibias_bufq vdd 0 cml2cmos
cdividerinput clkdiv 0 11f
cdividerinputq clkdiv_q 0 11f
cphy clk2g 0 100f
cphyq clk2g_q 0 100f"""
    return f"""vsupply vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
xbias en ibias_cp ibias_vco ibias_div ibias_buf ibias_bufq ibias_comp vref09 vdd 0 bias
* end the pump's bias line in a diode; the whole pump there moves no reading (scripts/pump_bias_standin.py)
xcpload ibias_cp ibias_cp 0 0 {BIAS_DIODE}
xvco vp vn vctrl b0 b1 b2 b3 b4 t0 t1 t2 s0 s1 s2 s3 cc0 cc1 ibias_vco ibias_comp vdd 0 vco
xdiv vp vn ip in qp qn ibias_div vdd 0 cml_div2
{loads}
vcontrol vcsource 0 {control}
rcontrol vcsource vctrl 1k
{kick("vp", "vn")}
"""


# the differential tank voltage that every oscillator reading is taken from
TANK = "v(vp)-v(vn)"


def code_alters(levels, vdd):
    return "\n".join(f"alter v{pin} dc = {vdd * level:g}" for pin, level in levels.items())


def oscillator_deck(includes, runs, stop_ns, step_ps=5):
    """One session that starts the oscillator afresh for each entry of runs.

    Each run is (file, temperature, control volts, levels, vdd). The differential tank voltage is written
    to the file."""
    lines = ["* Oscillator frequency runs", includes, oscillator_fixture(feedback_divider=False, buffers=False), code_sources(runs[0][3]),
             save_card(TANK), OPTIONS, f".tran {step_ps}p {stop_ns:g}n 0 {step_ps}p", ".control"]
    for file, temperature, control, levels, vdd in runs:
        lines += [f"option temp={temperature:g}", f"alter vcontrol dc = {control:g}", code_alters(levels, vdd),
                  "run", f"wrdata {file} {TANK}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def staircase_deck(includes, temperature, steps, vdd, stays_ns, file="staircase.txt", edge_ps=100, buffers=False, step_ps=5):
    """One fresh start of the oscillator that then walks through steps of (control volts, levels).

    Each step lasts its entry of stays_ns, and each change takes edge_ps. The differential tank voltage is
    written to file. The buffers are their inputs' stand-in unless asked for."""
    edge = edge_ps / 1000
    times = [0.0]
    for stay in stays_ns[:-1]:
        times.append(times[-1] + stay)
    stop = times[-1] + stays_ns[-1]

    def pwl(values):
        points = [(0.0, values[0])]
        for time, before, after in zip(times[1:], values[:-1], values[1:]):
            points += [(time, before), (time + edge, after)]
        return "pwl(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"

    sources = [f"v{pin} {pin} 0 {pwl([vdd * levels[pin] for _, levels in steps])}" for pin in CODE_PINS]
    return "\n".join(["* Oscillator staircase", includes, oscillator_fixture(pwl([control for control, _ in steps]), False, buffers),
                      *sources, save_card(TANK), OPTIONS, f".tran {step_ps:g}p {stop:g}n 0 {step_ps:g}p", ".control",
                      f"option temp={temperature:g}", "run", f"wrdata {file} {TANK}", ".endc", ".end", ""])


def detector_reset(prefix, vdd, feedback_high=False, reference_high=False):
    """Initial conditions that start the detector's flip-flops cleared, as after a reset.

    A cleared flip-flop of six NAND gates holds a different inner state with its clock high, so the
    feedback side takes the state that matches its clock at the start."""
    def cleared(side, clock_high):
        inner = {"n1": 0, "n2": 1, "n3": 0, "n4": 1} if clock_high else {"n1": 1, "n2": 1, "n3": 1, "n4": 0}
        levels = {f"{side}_{node}": level for node, level in inner.items()} | {f"q{side}": 0, f"q{side}b": 1}
        return [f"v({prefix}{node})={level * vdd:g}" for node, level in levels.items()]
    return " ".join(cleared("u", reference_high) + cleared("d", feedback_high))


# What the logic presents at up and dn: the D pins of its two lock-sample flip-flops (sky130_fd_sc_hd__dfrtp_1,
# 1.98 fF each in the kit's tt Liberty) and an estimated route of 400 um of met2 at the flow's 0.136 fF/um. The
# logic's core is about 270 um square at the flow's 40 % utilisation, and the two flip-flops may sit anywhere in it.
LOGIC_SAMPLE_FF = 58


def logic_sample_loads(up="up", dn="dn"):
    return f"clogicup {up} 0 {LOGIC_SAMPLE_FF}f\nclogicdn {dn} 0 {LOGIC_SAMPLE_FF}f"


def lock_buffer():
    """The lock-sample buffer on the detector's outputs up to dnb, as the top level places it, its pins loaded by
    the logic."""
    return f"xlock up upb dn dnb lock_up lock_dn vdd 0 lockbuf\n{logic_sample_loads('lock_up', 'lock_dn')}"


LOOP_PROBES = "v(ref) v(fb) v(vctrl) i(vsupply) v(xpll.vp) v(xpll.vn) v(xpll.xlpf.z)"
LOOP_COLUMNS = 7


def _loop_top(includes, levels, reference):
    return f"""{includes}
vsupply vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
vhold hold 0 dc 0
{reference}
rreference refsource ref 100
xpll ref clk2g clk2g_q tap fb up dn vctrl b0 b1 b2 b3 b4 t0 t1 t2 s0 s1 s2 s3 cc0 cc1 en hold vdd 0 pll
cphy clk2g 0 100f
cphyq clk2g_q 0 100f
ctap tap 0 10f
{logic_sample_loads()}
{code_sources(levels)}"""


def _tank_kick(tank_common):
    # kick the tank about its own common mode, so that no AC-coupled bias node starts with a step
    return "" if tank_common is None else f"v(xpll.vp)={tank_common + 0.05:.4f} v(xpll.vn)={tank_common - 0.05:.4f}"


def loop_deck(includes, levels, control, stop_ns, vdd, step_ps=5, c1_node="xpll.xlpf.z"):
    """The whole transistor loop from a preset control voltage with the reference held low, for the run that finds
    the feedback clock's level at the start."""
    return f"""* Transistor loop from a preset
{_loop_top(includes, levels, "vreference refsource 0 dc 0")}
.ic v(vctrl)={control:.5f} v({c1_node})={control:.5f} {detector_reset("xpll.xpfd.", vdd)}
{save_card(LOOP_PROBES)}
{OPTIONS}
.tran {step_ps}p {stop_ns:.4f}n 0 {step_ps}p
.control
run
wrdata loop.txt {LOOP_PROBES}
.endc
.end
"""


def held_loop_deck(includes, levels, control, hold_ns, cycles, lead_ps, vdd, feedback_high=False, tank_common=None,
                   step_ps=5, c1_node="xpll.xlpf.z", edge_ps=50):
    """The whole transistor loop held at its preset at zero phase error, then released and stepped, in one run.

    A switch holds vctrl at the preset through 1 kohm while the reference is the feedback clock itself. A stiffer
    hold would short the varactor's 8 GHz ripple on vctrl, which moves the tank, and the ripple's return at the
    release would step the control voltage by tens of mV. The run pauses after hold_ns and finds the feedback
    clock's last rising edge. A quarter period after the next held edge that is still to come, the reference
    becomes a clock on that edge, while both are high, so that the change makes no edge. vctrl is released half a
    period after the held edge, and every later edge comes lead_ps early, for `cycles` periods. The log prints
    the held edge (held_edge_s) and the release (release_s)."""
    period = 1e9 / REFERENCE_HZ
    lead, half = lead_ps / 1000, edge_ps / 2000

    # clock on the held edge, moved early in its low half, with linear edges centred on its crossings
    cycle = f"(time*1e9-v(origin)+(time*1e9>v(lead)?{lead:g}:0)+{half:g})"
    phase = f"({cycle}-{period:g}*floor({cycle}/{period:g}))"
    clock = f"{{vdd}}*max(0,min(1,min({phase}/{2 * half:g},({period / 2 + 2 * half:g}-{phase})/{2 * half:g})))"
    reference = f"""vswitch switch 0 dc 1e6
vorigin origin 0 dc 0
vrelease release 0 dc 1e6
vlead lead 0 dc 1e6
breference refsource 0 v=time*1e9<v(switch)?v(fb):{clock}"""
    return f"""* Transistor loop held at its preset, then stepped
{_loop_top(includes, levels, reference)}
vclamp clampsource 0 dc {control:.5f}
bclampgate clampgate 0 v=time*1e9<v(release)?1:0
sclamp clampsource vctrl clampgate 0 preset_clamp
.model preset_clamp sw(vt=0.5 vh=0 ron=1k roff=1e12)
.ic v(vctrl)={control:.5f} v({c1_node})={control:.5f} {_tank_kick(tank_common)} {detector_reset("xpll.xpfd.", vdd, feedback_high, feedback_high)}
{save_card(LOOP_PROBES, "v(fb)")}
{OPTIONS}
.tran {step_ps}p {hold_ns + (cycles + 2) * period:.4f}n 0 {step_ps}p
.control
stop when time > {hold_ns:.4f}n
run
meas tran last_edge_s when v(fb)={vdd / 2:g} rise=last
let edge = last_edge_s*1e9
if edge+{period / 4:g} < {hold_ns + 0.1:.4f}
  let edge = edge+{period:g}
end
let held_edge_s = edge*1e-9
let release_s = (edge+{period / 2:g})*1e-9
print held_edge_s
print release_s
let switch = edge+{period / 4:g}
let release = edge+{period / 2:g}
let early = edge+{period * 5 / 8:g}
alter vorigin dc = $&edge
alter vswitch dc = $&switch
alter vrelease dc = $&release
alter vlead dc = $&early
delete all
let finish = release_s+{cycles * period:g}e-9
stop when time > $&finish
resume
wrdata loop.txt {LOOP_PROBES}
.endc
.end
"""


def bias_fixture():
    """The bias block with its unused outputs ended in diodes, as their blocks would end them."""
    loads = diode_loads(("ibias_vco", "ibias_div", "ibias_buf", "ibias_bufq", "ibias_comp"))
    return f"""vsupply vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
xbias en ibias_cp ibias_vco ibias_div ibias_buf ibias_bufq ibias_comp vref09 vdd 0 bias
{loads}
"""


# the spur deck's largest time step: at 100 ps instead of 20 ps the deck takes 58 % less CPU time, and the spur
# moved by 0.3, 1.4 and 0.15 dB at tt, ss_hot and ff_cold (runs spurstep, spurstep_ff and ci10), a tenth of its margin
SPUR_LARGEST_PS = 100

SPUR_TANK = """vtankp tankp 0 dc 0.9
vtankn tankn 0 dc 0.9"""


def spur_deck(includes, control, gain, vdd, stop_ns=1500, step_ps=20, tank=SPUR_TANK, probes="v(ref) v(fb) v(vctrl)",
              sharpness=30, largest_ps=SPUR_LARGEST_PS, reltol=None):
    """Detector, pump and filter on transistors, closed through an oscillator of the measured gain.

    The oscillator is a phase integrator of its deviation from 4.0 GHz, so the integrator holds only a few cycles.
    tank holds the sources of the varactor's tank nodes, tankp and tankn; v(deviation) is the carrier's phase
    error in cycles, for a tank that follows the loop's phase. sharpness sets the feedback clock's edge: its slope at
    vdd / 2 is vdd / 2 times sharpness times 2 pi times the reference frequency. largest_ps bounds the time step; the
    truncation error sets it near every edge. reltol, where given, replaces the solver's relative tolerance."""
    options = OPTIONS if reltol is None else re.sub(r"reltol=\S+", f"reltol={reltol:g}", OPTIONS)
    return f"""* Reference spur loop
{includes}
{bias_fixture()}
vhold hold 0 dc 0
vreference refsource 0 pulse(0 {{vdd}} 4n 50p 50p 3.95n 8n)
rreference refsource ref 100
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold vctrl vref09 ibias_cp vdd 0 cp
xlpf vctrl 0 lpf
{lock_buffer()}
xvaractor tankp tankn vctrl vdd 0 varactor
{tank}
bdeviation 0 deviation i={gain:.6e}*(v(vctrl)-{control:.6f})
cdeviation deviation 0 1
bfeedback fbsource 0 v={{vdd}}/2*(1+tanh({sharpness:g}*sin(2*pi*(125e6*time+v(deviation)/32)-pi)))
rfeedback fbsource fb 100
.ic v(vctrl)={control:.6f} v(xlpf.z)={control:.6f} v(deviation)=0 {detector_reset("xpfd.", vdd)}
{save_card(probes)}
{options}
.tran {step_ps}p {stop_ns}n 0 {largest_ps}p
.control
run
wrdata spur.txt {probes}
.endc
.end
"""


def pump_fixture(output):
    """The pump on its bias block with up held, its output held at `output` volts (text), and the loop filter
    driven from a source of its own."""
    return f"""{bias_fixture()}
vhold hold 0 dc 0
vup up 0 dc {{vdd}}
vupb upb 0 dc 0
vdn dn 0 dc 0
vdnb dnb 0 dc {{vdd}}
xcp up upb dn dnb hold pumpout vref09 ibias_cp vdd 0 cp
vpumpout pumpout 0 dc {output}
xlpf filter 0 lpf
vfilter filter 0 dc 0 ac 1"""


def pump_deck(includes, control):
    """Pump current with up held, filter resistance and the control node's own capacitance, at three temperatures."""
    idle_loads = diode_loads(("idle_vco", "idle_div", "idle_buf", "idle_bufq", "idle_comp"), "xidleload")
    lines = [f"""* Pump current and filter resistance
{includes}
{pump_fixture(f"{control:.6f}")}
* idle pump on a bias block of its own, for the node's capacitance
xbiasidle en idle_cp idle_vco idle_div idle_buf idle_bufq idle_comp idle_ref vdd 0 bias
{idle_loads}
xcpidle 0 vdd 0 vdd hold node idle_ref idle_cp vdd 0 cp
xvaractor tankp tankn node vdd 0 varactor
vtankp tankp 0 dc 0.9
vtankn tankn 0 dc 0.9
vnode node 0 dc {control:.6f} ac 1
.control"""]
    for label, temperature in (("m40", -40), ("27", 27), ("105", 105)):
        lines += [f"option temp={temperature}", "op", f"let icp_{label} = i(vpumpout)", f"print icp_{label}",
                  "ac lin 1 100e6 100e6", f"let r1_{label} = 1/real(-i(vfilter))", f"print r1_{label}"]
    lines += ["option temp=27", "ac lin 1 10e6 10e6", "let node_cap = imag(-i(vnode))/(2*pi*10e6)", "print node_cap",
              ".endc", ".end", ""]
    return "\n".join(lines)
