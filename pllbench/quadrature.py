"""I/Q skew of the 2.0 GHz outputs."""

import numpy as np

from . import decks, measure
from .oscillator import CAPSEL, TAIL_CODE, progress, report

STOP_NS = 60.0
READ_NS = 20.0
LEAST_EDGES = 8
# Q's period may differ from I's by this share before the two count as unlocked
PERIOD_TOLERANCE = 1e-3


PROBES = "v(clk2g) v(clk2g_q)"


def quadrature_deck(includes, levels, temperature, stop_ns, step_ps=5):
    """The oscillator with its divider, both buffers and both feedback dividers, from a fresh start."""
    return "\n".join(["* Quadrature outputs", includes, decks.oscillator_fixture(), decks.code_sources(levels),
                      decks.save_card(PROBES), decks.OPTIONS, f".tran {step_ps}p {stop_ns:g}n 0 {step_ps}p", ".control",
                      f"option temp={temperature:g}", "run", f"wrdata quadrature.txt {PROBES}",
                      ".endc", ".end", ""])


def duty(rising, falling):
    """Mean share of each period, rising edge to the next rising edge, that the clock spends high."""
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling edges between rising edges at {start:g} and {stop:g} s")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))


def quadrature(time, clock_i, clock_q, level, start=0.0, stop=np.inf):
    """Skew, period and duty cycles of an I and a Q clock, from their edges inside [start, stop].

    Each rising edge of I is paired with the next rising edge of Q. The skew is that delay, taken modulo half
    the period (Q and its complement are the same pair of wires), less a quarter of I's period, so that it is
    positive when Q comes late and changes sign when I and Q are swapped. The phase of Q after I is printed as
    well, 90 degrees when Q lags and 270 when it leads."""
    time, clock_i, clock_q = measure._checked(time, clock_i, clock_q)
    edges = {}
    for name, clock in (("i", clock_i), ("q", clock_q)):
        for direction, rising in (("rise", True), ("fall", False)):
            found = measure.crossings(time, clock, level, rising)
            edges[name, direction] = found[(found >= start) & (found <= stop)]
    rise_i, rise_q = edges["i", "rise"], edges["q", "rise"]
    if len(rise_i) < LEAST_EDGES or len(rise_q) < LEAST_EDGES:
        raise measure.MeasureError(f"{len(rise_i)} I and {len(rise_q)} Q rising edges in the window, {LEAST_EDGES} needed")

    # compare the two periods
    period = (rise_i[-1] - rise_i[0]) / (len(rise_i) - 1)
    period_q = (rise_q[-1] - rise_q[0]) / (len(rise_q) - 1)
    if abs(period_q - period) > PERIOD_TOLERANCE * period:
        raise measure.MeasureError(f"Q's period {period_q:g} s is not I's {period:g} s")

    # pair each I edge with the next Q edge
    paired = rise_i[rise_i < rise_q[-1]]
    delays = rise_q[np.searchsorted(rise_q, paired, side="right")] - paired
    if len(paired) < LEAST_EDGES - 1 or np.any(delays > 1.01 * period):
        raise measure.MeasureError("Q misses an edge after an I edge")
    folded = np.mod(delays, period / 2) - period / 4
    if np.ptp(folded) > period / 4:
        raise measure.MeasureError(f"the I to Q delay wanders by {np.ptp(folded):g} s, over a quarter period")
    return {"skew_s": float(np.mean(folded)), "skew_spread_s": float(np.ptp(folded)), "period_s": float(period),
            "phase_deg": float(360 * np.mean(delays) / period), "edges": len(paired),
            "duty_i": duty(rise_i, edges["i", "fall"]), "duty_q": duty(rise_q, edges["q", "fall"])}


def report_window(figures, suffix=""):
    report(f"iq_skew{suffix}_ps", figures["skew_s"] * 1e12)
    report(f"iq_skew_spread{suffix}_ps", figures["skew_spread_s"] * 1e12)
    report(f"q_phase{suffix}_deg", figures["phase_deg"])
    report(f"clk2g_q_duty{suffix}_pct", figures["duty_q"] * 100)
    report(f"clk2g_duty{suffix}_pct", figures["duty_i"] * 100)
    report(f"clk2g_period{suffix}_ps", figures["period_s"] * 1e12)


def measure_skew(setup, band, vdd, temperature, stop_ns=STOP_NS, late_ns=None):
    """One fresh run of the oscillator on `band` with its divider, both buffers and both feedback dividers, and
    the I/Q figures over its last READ_NS; with late_ns, the run goes on and a second window is read at its end."""
    end = late_ns or stop_ns
    progress(f"oscillator with its divider and both buffers on band {band} for {end:g} ns")
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    setup.run("quadrature", quadrature_deck(setup.includes("vco"), levels, temperature, end))
    time, clock_i, clock_q = measure.read_wrdata(setup.folder / "quadrature.txt", 2)
    (setup.folder / "quadrature.txt").unlink()

    # read the edges
    figures = quadrature(time, clock_i, clock_q, vdd / 2, (stop_ns - READ_NS) * 1e-9, stop_ns * 1e-9)
    progress(f"{figures['edges']} I edges from {stop_ns - READ_NS:g} to {stop_ns:g} ns, Q at {figures['phase_deg']:.2f} degrees")
    report_window(figures)
    if late_ns:
        late = quadrature(time, clock_i, clock_q, vdd / 2, (late_ns - READ_NS) * 1e-9, late_ns * 1e-9)
        progress(f"{late['edges']} I edges from {late_ns - READ_NS:g} to {late_ns:g} ns")
        report_window(late, "_late")
        report("iq_skew_settle_ps", (figures["skew_s"] - late["skew_s"]) * 1e12)
