"""Loop at the preset."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from . import bench, fit, measure
from .oscillator import CAPSEL, CONTROL_HIGH, CONTROL_LOW, CONTROL_MID, TARGET_HZ, Oscillator, corner_values, progress, report

# the plan's gain, for the first guess at the preset from the band's 0.9 V reading
PLAN_KVCO = 150e6
# The pair is read again about the preset it gives when that lies further than this from its centre, so that the
# gain is the preset's. Kvco moves by up to 80 MHz/V per volt on the band, under 1 % over 20 mV.
PRESET_TOLERANCE = 0.02
PAIRS = 2


def first_centre(reading_hz, step=fit.KVCO_STEP):
    """The control voltage that the plan's gain puts 4.0 GHz at, from the band's reading at 0.9 V."""
    if not (math.isfinite(reading_hz) and reading_hz > 0):
        raise measure.MeasureError(f"the band's reading at {CONTROL_MID} V is not a frequency: {reading_hz}")
    centre = CONTROL_MID + (TARGET_HZ - reading_hz) / PLAN_KVCO
    return min(max(centre, CONTROL_LOW + step), CONTROL_HIGH - step)


def pair_preset(centre, low_hz, high_hz, step=fit.KVCO_STEP):
    """The preset and the gain from two readings at centre - step and centre + step: (control volts, Hz/V)."""
    if not all(math.isfinite(value) and value > 0 for value in (low_hz, high_hz, step)):
        raise measure.MeasureError(f"the gain needs two positive readings and a positive step: {low_hz}, {high_hz}, {step}")
    gain = (high_hz - low_hz) / (2 * step)
    if gain <= 0:
        raise measure.MeasureError(f"the frequency falls with the control voltage: {gain / 1e6:.1f} MHz/V at {centre:.3f} V")
    control = centre + (TARGET_HZ - (low_hz + high_hz) / 2) / gain
    if not CONTROL_LOW <= control <= CONTROL_HIGH:
        raise measure.MeasureError(f"4.0 GHz lies at {control:.3f} V, outside {CONTROL_LOW} to {CONTROL_HIGH} V")
    return control, gain


def find_preset(oscillator, band, centre, step=fit.KVCO_STEP):
    """Read the pair about centre until the preset it gives lies within PRESET_TOLERANCE of it.

    Returns the preset, the gain and the pair's centre."""
    for attempt in range(PAIRS):
        points = [(band, centre + sign * step, 0, CAPSEL, oscillator.temperature) for sign in (-1, 1)]
        low, high = oscillator.frequencies(points, f"kvco_{attempt}")
        control, gain = pair_preset(centre, low, high, step)
        progress(f"band {band} at {centre - step:.4f} and {centre + step:.4f} V: {low / 1e6:.2f} and {high / 1e6:.2f} MHz, "
                 f"so 4.0 GHz at {control:.4f} V and {gain / 1e6:.1f} MHz/V")
        if abs(control - centre) <= PRESET_TOLERANCE:
            return control, gain, centre
        centre = min(max(control, CONTROL_LOW + step), CONTROL_HIGH - step)
    raise measure.MeasureError(f"the preset is still {abs(control - centre) * 1e3:.0f} mV from the pair after {PAIRS} pairs")


def preset_bench(setup):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)

    # measure the pump on its bias block while the oscillator runs
    with ThreadPoolExecutor(1) as pool:
        pumping = pool.submit(fit.measure_pump, setup, vdd, False)

        # find the band by the logic's search
        band, readings = oscillator.search_readings()
        progress(f"band {band} by the search at {temperature:g} C, {readings[band] / 1e6:.2f} MHz at {CONTROL_MID} V")

        # read the gain about the preset beside the detector and divider delays
        with ThreadPoolExecutor(1) as timing_pool:
            timing = timing_pool.submit(fit.measure_delays, setup, vdd, temperature, band)
            control, gain, centre = find_preset(oscillator, band, first_centre(readings[band]))
            delays = timing.result()
        pump, loop_filter, residual = pumping.result()

    # close the model's linearised loop at the preset
    up, down = (float(value) for value in pump.currents(control, temperature))
    resistance = float(loop_filter.resistance(temperature))
    loop = fit.linear_loop(pump, loop_filter, delays, control, temperature, gain)
    report("band", band)
    report("preset_vctrl_v", control)
    report("kvco_pair_centre_v", centre)
    report("kvco_preset_mhz_per_v", gain / 1e6)
    report("icp_up_ua", up * 1e6)
    report("icp_down_ua", down * 1e6)
    report("icp_preset_ua", loop.icp_a * 1e6)
    report("icp_r1_v", loop.icp_a * resistance)
    report("pump_residual_max_ua", residual * 1e6)
    report("r1_kohm", resistance / 1e3)
    report("c1_pf", loop_filter.c1 * 1e12)
    report("c2_pf", loop_filter.c2 * 1e12)
    report("vctrl_node_ff", loop_filter.node * 1e15)
    report("delay_up_ps", delays.up * 1e12)
    report("delay_divider_ps", delays.divider * 1e12)
    report("bw_preset_mhz", loop.unity_gain_hz() / 1e6)
    report("pm_preset_deg", loop.phase_margin_deg())
    report("f3db_preset_mhz", loop.f3db_hz() / 1e6)
    report("oscillator_runs", oscillator.count)


def main(arguments=None):
    return bench.run_command_bench("preset", preset_bench, __doc__, arguments)


if __name__ == "__main__":
    sys.exit(main())
