# ============================================================================
# measure.py   Settling, linearity, noise and start-up figures
# ============================================================================
import numpy as np

from .signals import crossings, sample


def falling_pairs(time, first, second, level):
    """(t_first, t_second) for every fall of second, with the last fall of first before it."""
    first_edges = crossings(time, first, level, -1)
    second_edges = crossings(time, second, level, -1)
    pairs = []
    for t_second in second_edges:
        earlier = first_edges[first_edges < t_second]
        if earlier.size:
            pairs.append((float(earlier[-1]), float(t_second)))
    return pairs


def strobe_pairs(time, smpr, smps, level):
    """(reset, signal) strobe times of every conversion: each smps fall with the smpr fall before it."""
    return falling_pairs(time, smpr, smps, level)


def readings(time, vout, smpr, smps, level, lag=0.0):
    """Reading of every conversion: vout at the smps fall less vout at the smpr fall before it.

    With lag, both samples are taken that long after their falls, as by an
    ADC that samples late.
    """
    return [float(sample(time, vout, t_signal + lag)[0] - sample(time, vout, t_reset + lag)[0])
            for t_reset, t_signal in strobe_pairs(time, smpr, smps, level)]


def strobe_hold(time, vout, strobes, lags):
    """Largest move of vout from each strobe time to each lag after it."""
    strobes = np.asarray(strobes, dtype=float)
    if strobes.size == 0 or len(lags) == 0:
        raise ValueError("strobe_hold needs strobes and lags")
    at_edge = sample(time, vout, strobes)
    return float(max(np.max(np.abs(sample(time, vout, strobes + lag) - at_edge)) for lag in lags))


def reset_steps(time, vout, rst, smpr, level):
    """Step of vout from each reset opening (rst fall) to the smpr fall after it."""
    return [float(sample(time, vout, t_strobe)[0] - sample(time, vout, t_open)[0])
            for t_open, t_strobe in falling_pairs(time, rst, smpr, level)]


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


def tian_loop_gain(tv, ix):
    """Loop gain from a voltage and a current injection at one break (Tian's method).

    The break is a series source from the driven side (load, its + node) to the
    driving side (amp), and a shunt source from ground into load. tv is
    -v(amp)/v(load) with the series source at 1 V, ix the current through the
    series source with the shunt source at 1 A.
    """
    tv = np.asarray(tv, dtype=complex)
    ix = np.asarray(ix, dtype=complex)
    if tv.shape != ix.shape or tv.size == 0:
        raise ValueError("tv and ix must be equal, non-empty arrays")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ix))):
        raise ValueError("injection results must be finite")
    ti = ix / (1 - ix)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(crossover frequency, phase margin in degrees) at the last fall of |gain| through 1.

    gain is a negative-feedback loop gain, whose phase at the lowest frequency
    lies between -135 and +45 deg (a dominant pole may already have turned it).
    A loop gain that starts near the negative real axis, or below 1, is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 10 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise over ten points or more, one gain a point")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain must be finite")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    if not -135 <= phase[0] <= 45:
        raise ValueError(f"loop gain starts at {phase[0]:.1f} deg, not near 0: injection sign or orientation")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise ValueError("loop gain never falls through 1")
    index = falls[-1]
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(np.exp(log_f)), float(180.0 + crossing_phase)


def two_sample_weight(frequency, interval):
    """Gain of the difference of two samples interval apart for a tone at frequency."""
    return 2.0 * np.abs(np.sin(np.pi * np.asarray(frequency, dtype=float) * interval))


def _supply_sweep(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rise")
    if not np.all(np.isfinite(gain)):
        raise ValueError("supply gain must be finite")
    return frequency, np.abs(gain)


def worst_supply_gain(frequency, gain, interval, low, high, per_decade=20):
    """(frequency, weighted |gain|) of the worst point from low to high.

    gain is vout/avdd from an AC run, weighted by two_sample_weight. The sweep
    must cover the band with per_decade points a decade or more.
    """
    frequency, magnitude = _supply_sweep(frequency, gain)
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise ValueError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                         f"misses {low:.4g} to {high:.4g} Hz")
    band = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    steps = np.diff(np.log10(frequency[band]))
    if steps.size == 0 or steps.max() > 1.0 / per_decade * (1 + tolerance):
        raise ValueError(f"fewer than {per_decade} points a decade in the band")
    weighted = magnitude[band] * two_sample_weight(frequency[band], interval)
    worst = int(np.argmax(weighted))
    return float(frequency[band][worst]), float(weighted[worst])


def supply_gain_at(frequency, gain, interval, point):
    """Weighted |gain| at one frequency, |gain| interpolated on log scales."""
    frequency, magnitude = _supply_sweep(frequency, gain)
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:.4g} Hz lies outside the sweep")
    if np.any(magnitude <= 0):
        raise ValueError("supply gain must be non-zero for log interpolation")
    value = np.exp(np.interp(np.log(point), np.log(frequency), np.log(magnitude)))
    return float(value * two_sample_weight(point, interval))
