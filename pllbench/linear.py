"""Linearised charge-pump loop."""

import math

import numpy as np

DEGREES = 180 / math.pi


class Loop:
    """The type-II third-order charge-pump loop, in the continuous-time approximation.

    The detector samples the phase error once a reference period, and its charge reaches the filter as a
    zero-order hold. That is modelled as a pure delay of half a reference period, which is included unless
    zero_order_hold is False, and delay_s adds any further pure delay (detector, pump and divider latency).
    The plan's hand figure of 57 degrees at 1.9 MHz is read with the half period alone (4 ns) and delay_s 0.
    """

    def __init__(self, icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide=32, reference_hz=125e6, delay_s=0.0,
                 zero_order_hold=True):
        values = (icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide, reference_hz)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"loop values must be positive and finite: {values}")
        if not (math.isfinite(delay_s) and delay_s >= 0):
            raise ValueError(f"delay must be non-negative: {delay_s}")
        self.icp_a = icp_a
        self.kvco_hz_per_v = kvco_hz_per_v
        self.r1_ohm = r1_ohm
        self.c1_f = c1_f
        self.c2_f = c2_f
        self.divide = divide
        self.reference_hz = reference_hz
        self.delay_s = delay_s
        self.zero_order_hold = zero_order_hold

    @property
    def total_delay_s(self):
        return self.delay_s + (0.5 / self.reference_hz if self.zero_order_hold else 0.0)

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1_ohm * self.c1_f)

    @property
    def pole_hz(self):
        series = self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        return 1 / (2 * math.pi * self.r1_ohm * series)

    def impedance(self, f_hz):
        """Filter impedance seen by the pump, in ohms."""
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        total = self.c1_f + self.c2_f
        return (1 + s * self.r1_ohm * self.c1_f) / (s * total * (1 + s * self.r1_ohm * self.c1_f * self.c2_f / total))

    def open_loop(self, f_hz):
        """Open-loop gain G: pump, filter, oscillator and divider, with the delay."""
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        oscillator = 2 * math.pi * self.kvco_hz_per_v / s
        return self.icp_a / (2 * math.pi) * self.impedance(f_hz) * oscillator / self.divide * np.exp(-s * self.total_delay_s)

    def closed_loop(self, f_hz):
        """Output phase over reference phase: low-pass, N at DC."""
        gain = self.open_loop(f_hz)
        return self.divide * gain / (1 + gain)

    def vco_transfer(self, f_hz):
        """Output phase over the oscillator's own phase noise: high-pass."""
        return 1 / (1 + self.open_loop(f_hz))

    def unity_gain_hz(self):
        """Open-loop unity-gain frequency, the loop bandwidth of this project."""
        # |G| falls at every frequency (the zero sits below the pole), so bisection on log f is safe
        low, high = 0.0, 12.0
        for _ in range(100):
            middle = (low + high) / 2
            if abs(self.open_loop(10 ** middle)) > 1:
                low = middle
            else:
                high = middle
        return 10 ** ((low + high) / 2)

    def phase_margin_deg(self):
        """Phase margin at the unity-gain frequency, delay included."""
        frequency = self.unity_gain_hz()
        # sum the terms rather than take the angle of G, which wraps once the delay grows
        lead = math.atan(frequency / self.zero_hz) - math.atan(frequency / self.pole_hz)
        return (lead - 2 * math.pi * frequency * self.total_delay_s) * DEGREES

    def f3db_hz(self):
        """Closed-loop -3 dB frequency of the output's transfer from reference phase."""
        edge = 1 / math.sqrt(2)
        grid = self.unity_gain_hz() * np.logspace(-2, 3, 1001)
        relative = np.abs(self.closed_loop(grid)) / self.divide
        below = np.nonzero(relative < edge)[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError("no -3 dB frequency within five decades of the bandwidth")
        low, high = math.log10(grid[below[0] - 1]), math.log10(grid[below[0]])
        for _ in range(60):
            middle = (low + high) / 2
            if abs(self.closed_loop(10 ** middle)) / self.divide >= edge:
                low = middle
            else:
                high = middle
        return 10 ** ((low + high) / 2)

    @property
    def vco_hz(self):
        return self.divide * self.reference_hz


POINTS_PER_DECADE = 2000


def _log_grid(band):
    low, high = band
    if not (0 < low < high and math.isfinite(high)):
        raise ValueError(f"integration band must be 0 < low < high: {band}")
    count = max(2, int(math.ceil(math.log10(high / low) * POINTS_PER_DECADE)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def _log_interpolate(frequencies_hz, density, grid):
    """Interpolate a positive density as a straight line on log-log axes, held flat beyond its ends."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    values = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 2 or values.shape != frequencies.shape:
        raise ValueError("a density needs two or more points, one value for each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise ValueError("a density holds a value that is not a number")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("density frequencies must be positive and rising")
    if np.any(values <= 0):
        raise ValueError("a density must be positive to interpolate on log axes")
    return 10 ** np.interp(np.log10(grid), np.log10(frequencies), np.log10(values))


def _rms_jitter_ps(grid, phase_rad2_per_hz, carrier_hz):
    variance = np.trapezoid(phase_rad2_per_hz, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz) * 1e12


def jitter_ps(frequencies_hz, density, carrier_hz, band=(10e3, 40e6), unit="dBc/Hz"):
    """Rms jitter in ps at carrier_hz from a phase-noise density integrated over band.

    unit "dBc/Hz" takes the single-sideband L(f), so the phase spectrum is 2 * 10^(L / 10). unit "rad2/Hz"
    takes the one-sided phase spectrum S_phi(f) itself. L(f) is interpolated linearly in dB against log f, and
    S_phi log-log, which is the same; the density is held at its end values outside the given points."""
    if not (math.isfinite(carrier_hz) and carrier_hz > 0):
        raise ValueError(f"carrier must be positive: {carrier_hz}")
    values = np.asarray(density, dtype=float)
    if unit == "dBc/Hz":
        values = 2 * 10 ** (values / 10)
    elif unit != "rad2/Hz":
        raise ValueError(f"unit must be dBc/Hz or rad2/Hz, not {unit}")
    grid = _log_grid(band)
    return _rms_jitter_ps(grid, _log_interpolate(frequencies_hz, values, grid), carrier_hz)


def fm_jitter_ps(frequencies_hz, fm_volts_per_rthz, gain_hz_per_volt, loop, output_divide=2, band=(10e3, 40e6)):
    """Rms jitter in ps at the divided output from a noise voltage on an FM input of the oscillator.

    The voltage density (V/rtHz, one-sided) times the gain (Hz/V at the oscillator) is a frequency noise,
    so the oscillator's phase density is (gain v / f)^2. The loop's high-pass shapes it, the output divider
    scales phase by 1 / output_divide, and the result is integrated over band. The voltage density is
    interpolated log-log and held at its end values beyond the given points."""
    if not (math.isfinite(gain_hz_per_volt) and gain_hz_per_volt != 0):
        raise ValueError(f"gain must be finite and non-zero: {gain_hz_per_volt}")
    if not output_divide > 0:
        raise ValueError(f"output divide must be positive: {output_divide}")
    grid = _log_grid(band)
    voltage = _log_interpolate(frequencies_hz, fm_volts_per_rthz, grid)
    free_running = (gain_hz_per_volt * voltage / grid) ** 2
    shaped = free_running * np.abs(loop.vco_transfer(grid)) ** 2 / output_divide ** 2
    return _rms_jitter_ps(grid, shaped, loop.vco_hz / output_divide)
