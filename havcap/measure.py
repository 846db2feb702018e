# ============================================================================
# measure.py   Settling, linearity, noise and start-up figures
# ============================================================================
import numpy as np

from .signals import crossings


def readings(time, vout, smpr, smps, level):
    """Reading of every conversion: vout at the smps fall less vout at the smpr fall before it."""
    reset_edges = crossings(time, smpr, level, -1)
    signal_edges = crossings(time, smps, level, -1)
    result = []
    for t_signal in signal_edges:
        earlier = reset_edges[reset_edges < t_signal]
        if earlier.size == 0:
            continue
        t_reset = earlier[-1]
        result.append(float(np.interp(t_signal, time, vout) - np.interp(t_reset, time, vout)))
    return result


def settle_time(time, vout, t_step, fit_from=8e-6, fit_to=16e-6, band=1e-3):
    """Time after t_step from which vout stays within band of a line fitted over the window."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if t_step + fit_to > time[-1]:
        raise ValueError("record ends before the fit window does")
    window = (time >= t_step + fit_from) & (time <= t_step + fit_to)
    if window.sum() < 10:
        raise ValueError("too few points in the fit window")
    slope, intercept = np.polyfit(time[window], vout[window], 1)
    span = (time >= t_step) & (time <= t_step + fit_to)
    error = np.abs(vout[span] - (slope * time[span] + intercept))
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[span]
    if last + 1 >= times.size:
        raise ValueError("vout never settles within the window")
    return float(times[last + 1] - t_step)


def change_pct(first, second):
    """Magnitude of the change from first to second, in percent of first."""
    if first == 0:
        raise ValueError("reference reading is zero")
    return abs(second - first) / abs(first) * 100.0


def endpoint_inl_pct(values, full_scale=1.0):
    """Largest deviation from the line through the end points, in percent of full scale."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise ValueError("INL needs three points or more")
    line = np.linspace(values[0], values[-1], values.size)
    return float(np.max(np.abs(values - line)) / full_scale * 100.0)


def two_sample_noise(frequency, density, interval):
    """rms of the difference of two samples interval apart, from a one-sided density in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise over ten points or more")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and positive")
    weight = 4.0 * np.sin(np.pi * frequency * interval) ** 2
    power = np.trapezoid(density ** 2 * weight, frequency)
    return float(np.sqrt(power))


def settled_after(time, value, t_start, fraction=0.05):
    """Time after t_start from which value stays within fraction of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    if final == 0:
        raise ValueError("final value is zero")
    outside = np.nonzero(np.abs(value - final) > fraction * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("value has not settled by the end of the record")
    return max(0.0, float(time[last + 1] - t_start))
