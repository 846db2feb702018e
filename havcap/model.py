# ============================================================================
# model.py   Readout model from block parameters
# ============================================================================
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .measure import endpoint_inl_pct, two_sample_noise

# ----------------------------------------------------------------------------
# Bench conditions and conversion timing
# ----------------------------------------------------------------------------
FULL_SCALE_VOLTS = 1.0
REFERENCE_CX     = 4e-12                        # Cref
STRAY            = 5e-12
NOMINAL_CF       = (0.25e-12, 1e-12, 4e-12)
SLOT             = 312.5e-9
RESET_TO_STEP    = 2 * SLOT                     # smpr fall to the excitation step
STEP_TO_SIGNAL   = 12 * SLOT                    # excitation step to the smps fall
SAMPLE_INTERVAL  = RESET_TO_STEP + STEP_TO_SIGNAL
TOP_OF_RANGE     = 1.15                         # readings stay correct to 115% of full scale
NOISE_POINTS_PER_DECADE = 2000


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class BlockParameters:
    """Block figures at one temperature, in SI units.

    Levels are vout above the reset level. Bank entries hold one tuple for
    each range (0.25, 1 and 4 pF). Capacitances are taken through the block's
    ports with the other ports at AC ground, and currents and charges are
    positive into sum, or into the held node for the hold. The reference
    voltage and the wire loads are those of the core deck.
    """
    temp: float
    reference_volts: float       # Vp, vref as the core deck ran it
    sum_wire: float              # wire load on sum in havcap_core
    hold_wire: float             # wire load on the held + input
    levels: tuple
    open_loop_gain: tuple        # DC gain at each level
    unity_gain_hz: float
    amp_input: float             # inn, out held
    amp_coupling: float          # inn to out
    bank_cf: tuple               # out to sum, each range and level
    bank_sum: tuple              # sum with out held, each range
    bank_leak: tuple             # into sum, each range and level
    switch_coupling: tuple       # open reset switch, out to sum, each level
    switch_sum: float
    switch_leak: tuple
    switch_injection: float      # opening to smpr, cancels in the reading
    switch_tail: float           # smpr to smps, less the leakage
    hold_cap: float              # held node of vcm_hold, track open
    hold_leak: float             # into the held node, track open
    noise_frequency: tuple
    amp_noise: tuple             # input-referred, V/rtHz
    vcm_noise: tuple             # at the held + input, V/rtHz
    gain_real: tuple             # open-loop gain at the reset level over noise_frequency
    gain_imag: tuple

    def __post_init__(self):
        levels = np.asarray(self.levels, dtype=float)
        if levels.size < 2 or np.any(np.diff(levels) <= 0):
            raise ModelError("levels must rise, two or more")
        if levels[0] > 0 or levels[-1] < FULL_SCALE_VOLTS:
            raise ModelError(f"levels {levels[0]:g} to {levels[-1]:g} V do not span full scale")
        per_level = {"open_loop_gain": self.open_loop_gain, "switch_coupling": self.switch_coupling,
                     "switch_leak": self.switch_leak}
        for name in ("bank_cf", "bank_leak"):
            table = getattr(self, name)
            if len(table) != len(NOMINAL_CF):
                raise ModelError(f"{name} holds {len(table)} ranges, {len(NOMINAL_CF)} expected")
            for index, row in enumerate(table):
                per_level[f"{name}[{index}]"] = row
        for name, row in per_level.items():
            if len(row) != levels.size:
                raise ModelError(f"{name} holds {len(row)} values for {levels.size} levels")
        spectra = (self.amp_noise, self.vcm_noise, self.gain_real, self.gain_imag)
        if any(len(row) != len(self.noise_frequency) for row in spectra):
            raise ModelError("noise and gain spectra differ in length from their frequencies")
        if len(self.bank_sum) != len(NOMINAL_CF):
            raise ModelError("bank_sum needs one value a range")
        for field in fields(self):
            values = np.asarray(getattr(self, field.name), dtype=float).ravel()
            if np.any(np.isnan(values)):
                raise ModelError(f"{field.name} holds nan")
        if not np.all(np.asarray(self.open_loop_gain) > 0):
            raise ModelError("open-loop gain must be positive")
        if not self.unity_gain_hz > 0:
            raise ModelError("unity-gain frequency must be positive")
        if np.any(np.asarray(self.bank_cf) <= 0):
            raise ModelError("feedback capacitance must be positive")
        if not self.reference_volts > 0:
            raise ModelError("reference voltage must be positive")
        if not (self.sum_wire >= 0 and self.hold_wire >= 0):
            raise ModelError("wire loads must not be negative")
        if not self.hold_cap > 0:
            raise ModelError("hold capacitance must be positive")


@dataclass(frozen=True)
class CornerParameters:
    corner: str
    corner_temp: float           # the corner's own temperature
    blocks: tuple                # BlockParameters, one a temperature

    def __post_init__(self):
        temps = [block.temp for block in self.blocks]
        if not temps or temps != sorted(set(temps)):
            raise ModelError("block parameters need rising, distinct temperatures")

    @property
    def temperatures(self):
        return tuple(block.temp for block in self.blocks)

    def at(self, temp):
        """Parameters at temp, linear between the simulated temperatures.

        Leakage grows about exponentially with temperature, so a linear
        blend overstates it between two simulated points.
        """
        for block in self.blocks:
            if block.temp == temp:
                return block
        temps = self.temperatures
        if not temps[0] < temp < temps[-1]:
            raise ModelError(f"{temp} C lies outside the simulated {temps[0]} to {temps[-1]} C")
        upper = next(index for index, value in enumerate(temps) if value > temp)
        low, high = self.blocks[upper - 1], self.blocks[upper]
        weight = (temp - low.temp) / (high.temp - low.temp)
        values = {}
        for field in fields(BlockParameters):
            first = np.asarray(getattr(low, field.name), dtype=float)
            second = np.asarray(getattr(high, field.name), dtype=float)
            if field.name in ("levels", "noise_frequency") and not np.array_equal(first, second):
                raise ModelError(f"{field.name} differ between {low.temp} and {high.temp} C")
            with np.errstate(invalid="ignore"):
                blend = np.where(first == second, first, first + weight * (second - first))
            values[field.name] = _as_tuple(blend)
        values["temp"] = float(temp)
        return BlockParameters(**values)

    def save(self, path):
        record = {"corner": self.corner, "corner_temp": self.corner_temp,
                  "blocks": [asdict(block) for block in self.blocks]}
        Path(path).write_text(json.dumps(record, indent=1))


def _as_tuple(array):
    array = np.asarray(array, dtype=float)
    if array.ndim == 0:
        return float(array)
    return tuple(_as_tuple(row) for row in array)


def load_parameters(path):
    try:
        record = json.loads(Path(path).read_text())
        blocks = []
        for entry in record["blocks"]:
            missing = {field.name for field in fields(BlockParameters)} - set(entry)
            if missing:
                raise ModelError(f"{path}: missing {', '.join(sorted(missing))}")
            blocks.append(BlockParameters(**{key: _as_tuple(value) if isinstance(value, list) else float(value)
                                             for key, value in entry.items()}))
        return CornerParameters(str(record["corner"]), float(record["corner_temp"]), tuple(blocks))
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: unreadable parameters ({error})") from None


# ----------------------------------------------------------------------------
# Capacitances and currents on sum
# ----------------------------------------------------------------------------
def _at_level(params, row, level):
    return float(np.interp(level, params.levels, row))


def _area(params, row, end):
    """Integral from 0 to end of the piecewise-linear row over the levels."""
    low, high = sorted((0.0, float(end)))
    inner = [level for level in params.levels if low < level < high]
    points = np.array([low, *inner, high])
    area = np.trapezoid(np.interp(points, params.levels, row), points)
    return float(area if end >= 0 else -area)


def feedback_row(params, range_index):
    """Out to sum at each level: bank, open reset switch and amplifier."""
    return (np.asarray(params.bank_cf[range_index]) + np.asarray(params.switch_coupling)
            + params.amp_coupling)


def leak_row(params, range_index):
    return np.asarray(params.bank_leak[range_index]) + np.asarray(params.switch_leak)


def sum_capacitance(params, range_index, cx, cref=REFERENCE_CX, stray=STRAY):
    """Everything on sum, the feedback capacitor included."""
    return (cx + cref + stray + params.sum_wire + params.bank_sum[range_index]
            + params.switch_sum + params.amp_input)


def hold_capacitance(params):
    """The held node, with the amplifier's + input as the twin of its - input."""
    return params.hold_cap + params.hold_wire + params.amp_input


def hold_drift(params, seconds):
    """Change of the held + input over seconds with the track switch open."""
    return params.hold_leak * seconds / hold_capacitance(params)


def feedback_factor(params, range_index, cx, cref=REFERENCE_CX, stray=STRAY):
    cf = _at_level(params, feedback_row(params, range_index), 0.0)
    return cf / sum_capacitance(params, range_index, cx, cref, stray)


def unit_capacitance(params):
    """One unit, the 0.25 pF range's feedback capacitance at the reset level."""
    return _at_level(params, feedback_row(params, 0), 0.0)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def _solve(cx, range_index, params, cref, stray, gain=True, settling=True, late=True,
           integration=STEP_TO_SIGNAL):
    feedback = feedback_row(params, range_index)
    leak = leak_row(params, range_index)
    inverse_gain = 1.0 / np.asarray(params.open_loop_gain, dtype=float)
    total = sum_capacitance(params, range_index, cx, cref, stray)
    beta = feedback_factor(params, range_index, cx, cref, stray)

    settled = 1.0
    if settling:
        settled = -math.expm1(-2 * math.pi * params.unity_gain_hz * beta * integration)
    signal = params.reference_volts * (cx - cref) * settled
    drift = hold_drift(params, RESET_TO_STEP + integration) if late else 0.0

    def balance(reading):
        stored = _area(params, feedback, reading)
        moved = total * _area(params, inverse_gain, reading) if gain else 0.0
        arrived = 0.0
        if late:
            arrived = (params.switch_tail + _at_level(params, leak, 0.0) * RESET_TO_STEP
                       + _at_level(params, leak, reading) * integration)
        return stored + moved + arrived - signal - total * drift

    low, high = -2.0, 3.0
    if not balance(low) < 0 < balance(high):
        raise ModelError(f"no reading between {low} and {high} V for Cx - Cref = {cx - cref:.4g} F")
    return brentq(balance, low, high, xtol=1e-12, rtol=1e-12)


def reading(cx, range_index, params, temp, cref=REFERENCE_CX, stray=STRAY):
    """Reading in volts, vout at smps less vout at smpr.

    Charge is conserved on sum between the two samples, where Cx steps by
    -Vp and Cref by +Vp, vout rises by D and the amplifier's input moves by
    -g(D), with g(v) the integral of 1/A over the output swing:

        integral of Cf(v) from 0 to D + Ctot g(D) + Q_late(D) = Vp (Cx - Cref) s

    Ctot is everything on sum, Cf included. Q_late is the charge that
    reaches sum after smpr: the reset switch's injection tail and the
    leakage at the reset level for RESET_TO_STEP and at D for
    STEP_TO_SIGNAL. The held + input drifts by h over both, which sum
    follows, so Ctot h joins the right-hand side. The settling factor is
    first order,

        s = 1 - exp(-t / tau),   tau = 1 / (2 pi UGF beta),   beta = Cf / Ctot

    With Cf and A constant and no late charge, D = Vp (Cx - Cref) s / Cf
    / (1 + 1 / (A beta)).
    """
    return _solve(cx, range_index, params.at(temp), cref, stray)


def droop(range_index, params, temp, start, end, cx=REFERENCE_CX, cref=REFERENCE_CX, stray=STRAY):
    """Change of vout from start to end after the excitation step, in volts.

    The reading's charge balance solved at both times, so the leakage into
    sum and the drift of the held input act as they do in a conversion. With
    Cx = Cref it is the zero-input droop.
    """
    block = params.at(temp)
    first = _solve(cx, range_index, block, cref, stray, integration=start)
    last = _solve(cx, range_index, block, cref, stray, integration=end)
    return last - first


def reading_terms(cx, range_index, params, temp, cref=REFERENCE_CX, stray=STRAY):
    """The reading and the part of it that each term moves, in volts."""
    block = params.at(temp)
    full = _solve(cx, range_index, block, cref, stray)
    cf = _at_level(block, feedback_row(block, range_index), 0.0)
    return {
        "reading": full,
        "ideal": block.reference_volts * (cx - cref) / cf,
        "gain": full - _solve(cx, range_index, block, cref, stray, gain=False),
        "settling": full - _solve(cx, range_index, block, cref, stray, settling=False),
        "late_charge": full - _solve(cx, range_index, block, cref, stray, late=False),
    }


def full_scale_span(range_index, reference_volts):
    """Cx - Cref at full scale on the nominal feedback capacitor."""
    return FULL_SCALE_VOLTS * NOMINAL_CF[range_index] / reference_volts


def transfer_curve(range_index, params, temp, top=TOP_OF_RANGE, points=47, cref=REFERENCE_CX,
                   stray=STRAY):
    """(Cx - Cref, reading) from zero to top times full scale."""
    span = full_scale_span(range_index, params.at(temp).reference_volts)
    delta = np.linspace(0.0, top * span, points)
    values = np.array([reading(cref + step, range_index, params, temp, cref, stray) for step in delta])
    return delta, values


def range_inl_pct(range_index, params, temp, points=41):
    """End-point INL over 0 to 100% of full scale, in percent of full scale."""
    _, values = transfer_curve(range_index, params, temp, top=1.0, points=points)
    return endpoint_inl_pct(values, FULL_SCALE_VOLTS)


def model_inl_pct(params, temp):
    """(worst, each range) end-point INL in percent of full scale."""
    each = [range_inl_pct(index, params, temp) for index in range(len(NOMINAL_CF))]
    return max(each), each


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def noise(params, temp, range_index=0, cx=REFERENCE_CX, cref=REFERENCE_CX, stray=STRAY):
    """(vout rms, input-referred rms in farads) of the two-sample difference.

    The amplifier's input noise and the held vcm reach vout through
    A / (1 + A beta), and the difference of two samples SAMPLE_INTERVAL
    apart weights the density by 4 sin^2(pi f T). It is an estimate from
    .noise, as the noise bench's is.
    """
    block = params.at(temp)
    beta = feedback_factor(block, range_index, cx, cref, stray)
    frequency = np.asarray(block.noise_frequency)
    gain = np.asarray(block.gain_real) + 1j * np.asarray(block.gain_imag)
    density = np.hypot(np.asarray(block.amp_noise), np.asarray(block.vcm_noise))
    output = density * np.abs(gain / (1 + gain * beta))

    # The weight swings once every 1/T in frequency, far faster than the
    # simulated grid above 1 MHz, so the smooth output density is taken onto
    # a fine grid before it is weighted.
    fine = np.geomspace(frequency[0], frequency[-1], NOISE_POINTS_PER_DECADE
                        * int(math.ceil(math.log10(frequency[-1] / frequency[0]))) + 1)
    if np.any(output <= 0):
        raise ModelError("output noise density must be positive")
    resampled = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(output)))
    rms = two_sample_noise(fine, resampled, SAMPLE_INTERVAL)
    cf = _at_level(block, feedback_row(block, range_index), 0.0)
    return rms, rms * cf / block.reference_volts
