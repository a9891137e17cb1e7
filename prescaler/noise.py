"""Phase-noise part of the lock-range model, in one-sided densities (S_phi = 2 L(f))."""

import math

import numpy as np

from prescaler.measure import MeasureError

BAND = (10e3, 10e6)
BOLTZMANN = 1.380649e-23


def _spectrum(frequency, psd, name):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise MeasureError(f"{name}: frequency and density must be equal 1-D arrays of 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError(f"{name}: NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise MeasureError(f"{name}: negative density")
    return frequency, psd


def interpolate(frequency, psd, at):
    """Density at the frequencies at, log-log between points and zero outside the data."""
    frequency, psd = _spectrum(frequency, psd, "spectrum")
    at = np.asarray(at, dtype=float)
    value = np.zeros_like(at)
    inside = (at >= frequency[0]) & (at <= frequency[-1])
    if np.any(psd == 0):
        value[inside] = np.interp(np.log(at[inside]), np.log(frequency), psd)
    else:
        value[inside] = np.exp(np.interp(np.log(at[inside]), np.log(frequency), np.log(psd)))
    return value


def fold(frequency, psd, rate, at):
    """Noise sampled once every 1/rate, folded into the Nyquist band.

    S_s(f) = S(f) + sum over k >= 1 of [S(k rate - f) + S(k rate + f)], for 0 < f < rate/2.
    The sum runs to the top of the data, so the data must reach well past the noise's own
    roll-off.
    """
    frequency, psd = _spectrum(frequency, psd, "fold")
    at = np.asarray(at, dtype=float)
    if rate <= 0 or np.any(at <= 0) or np.any(at >= rate / 2):
        raise MeasureError("fold: every frequency must lie inside the Nyquist band")
    if np.any(at < frequency[0]):
        raise MeasureError(f"fold: the data start at {frequency[0]:g} Hz, above the band")
    if np.any(at > frequency[-1]):
        raise MeasureError(f"fold: the data end at {frequency[-1]:g} Hz, inside the band")
    folded = interpolate(frequency, psd, at)
    for k in range(1, int(frequency[-1] / rate) + 2):
        folded += interpolate(frequency, psd, k * rate - at) + interpolate(frequency, psd, k * rate + at)
    return folded


def edge_timing(frequency, psd, slope, rate, at):
    """Timing noise of an edge that samples a voltage noise at its crossing.

    An edge crossing its threshold at slope dV/dt moves by v_n / slope, so
    S_t(f) = S_s(f) / slope^2, with S_s the voltage noise folded at the edges' rate.
    """
    if not slope or not math.isfinite(slope):
        raise MeasureError("edge_timing: the slope must be finite and non-zero")
    return fold(frequency, psd, rate, at) / slope ** 2


def ramp_timing(at, white, slow, duration, current, rate):
    """Timing noise of an edge made by a current charging its node, one edge every 1/rate.

    Noise current integrated over the ramp's time t moves the crossing by 1 / I per
    coulomb. The white part S_w gives each edge a variance S_w t / (2 I^2), spread over the
    Nyquist band, and slow noise S_e(f) shifts the edge by t / I per ampere:

        S_t(f) = S_w t / (I^2 rate) + (t / I)^2 S_e(f)
    """
    at = np.asarray(at, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if not (duration > 0 and current > 0 and rate > 0):
        raise MeasureError("ramp_timing: ramp time, current and rate must be positive")
    if white < 0 or np.any(slow < 0) or slow.shape != at.shape:
        raise MeasureError("ramp_timing: the noise densities must be non-negative")
    return white * duration / (current ** 2 * rate) + (duration / current) ** 2 * slow


def ring_phase_noise(at, f0, white, slow, ramps):
    """Free-running phase noise of the ring from one stage's noise current.

    A ramp k of the ring (a node charged by I_k for t_k up to its crossing) is moved by
    (1 / I_k) times the noise current integrated over t_k. Over one period the white part
    S_w adds up as period jitter

        sigma_T^2 = sum over ramps of S_w t_k / (2 I_k^2),   S_phi(f) = 2 f0^3 sigma_T^2 / f^2,

    and slow noise S_e(f) (flicker, well below f0) shifts each stage's own ramps together,
    the stages independently, as a frequency noise

        S_phi(f) = f0^4 S_e(f) / f^2 * sum over stages of (sum of t_k / I_k over its ramps)^2.

    white is S_w in A^2/Hz, slow is S_e at the frequencies at, and ramps holds, for each
    stage, its (t_k, I_k) pairs in s and A.
    """
    at = np.asarray(at, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if not ramps or any(not stage for stage in ramps):
        raise MeasureError("ring_phase_noise: no ramps")
    for stage in ramps:
        for duration, current in stage:
            if not (duration > 0 and current > 0):
                raise MeasureError("ring_phase_noise: ramp times and currents must be positive")
    if white < 0 or np.any(slow < 0) or slow.shape != at.shape:
        raise MeasureError("ring_phase_noise: the noise densities must be non-negative")

    period_jitter = sum(white * duration / (2 * current ** 2)
                        for stage in ramps for duration, current in stage)
    stage_weight = sum(sum(duration / current for duration, current in stage) ** 2
                       for stage in ramps)
    return (2 * f0 ** 3 * period_jitter + f0 ** 4 * stage_weight * slow) / at ** 2


def locking_corner(f_low, f_high, ratio):
    """Locking bandwidth at the output from a lock range at the input: half the range, over N.

    By Adler's equation the phase error relaxes at sqrt(h^2 - d^2), h the half range and d
    the offset from its middle. Any range that holds [f_low, f_high] gives at least this
    much in the middle of that span.
    """
    if not 0 < f_low < f_high or ratio <= 0:
        raise MeasureError("locking_corner: needs 0 < f_low < f_high and a positive ratio")
    return (f_high - f_low) / (2 * ratio)


def suppression(at, corner):
    """First-order high-pass of the locking on the ring's own noise: f^2 / (f^2 + f_L^2)."""
    at = np.asarray(at, dtype=float)
    return at ** 2 / (at ** 2 + corner ** 2)


def locked_phase_noise(at, input_psd, ring_psd, ratio, corner):
    """Output phase noise of the locked divider.

    S_out(f) = S_in(f) / N^2 * f_L^2 / (f^2 + f_L^2) + S_ring(f) * f^2 / (f^2 + f_L^2)
    """
    at = np.asarray(at, dtype=float)
    passed = 1 - suppression(at, corner)
    return np.asarray(input_psd, dtype=float) / ratio ** 2 * passed \
        + np.asarray(ring_psd, dtype=float) * suppression(at, corner)


def integrate(frequency, psd, band=BAND):
    """Integral of a density over band, exact for a power law between data points."""
    frequency, psd = _spectrum(frequency, psd, "integrate")
    low, high = band
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12)):
        raise MeasureError(f"integrate: the data do not cover {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    value = interpolate(frequency, psd, grid)

    total = 0.0
    for f_a, f_b, s_a, s_b in zip(grid[:-1], grid[1:], value[:-1], value[1:]):
        if s_a == 0 or s_b == 0:
            total += 0.5 * (s_a + s_b) * (f_b - f_a)
            continue
        exponent = math.log(s_b / s_a) / math.log(f_b / f_a)
        if abs(exponent + 1) < 1e-9:
            total += s_a * f_a * math.log(f_b / f_a)
        else:
            total += s_a * f_a / (exponent + 1) * ((f_b / f_a) ** (exponent + 1) - 1)
    return total


def jitter(frequency, phase_psd, carrier, band=BAND):
    """RMS jitter in seconds of a phase noise over band: sqrt(integral of S_phi) / (2 pi f_c)."""
    return math.sqrt(integrate(frequency, phase_psd, band)) / (2 * math.pi * carrier)


def timing_jitter(frequency, timing_psd, band=BAND):
    """RMS jitter in seconds of a timing noise over band."""
    return math.sqrt(integrate(frequency, timing_psd, band))


def thermal_ratio(onoise, resistance, kelvin):
    """Noise of a resistor over its thermal noise, S_v / (4 k T R); 1 for a noisy resistor."""
    if not (resistance > 0 and kelvin > 0):
        raise MeasureError("thermal_ratio: resistance and temperature must be positive")
    return onoise ** 2 / (4 * BOLTZMANN * kelvin * resistance)
