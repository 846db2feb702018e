# ============================================================================
# ramp.py   Conversion readings and the autorange judgement
# ============================================================================
from dataclasses import dataclass

import numpy as np

from .measure import strobe_pairs
from .signals import crossings, sample

FULL_SCALE = 1.0
UNITS = {0: 1, 1: 4, 2: 16}
UP_AT = 0.90
DOWN_AT = 0.15
GUARD = 0.03
JUDGED_UP_TO = 1.15
READING_TOLERANCE = 0.01


@dataclass
class Conversion:
    reading: float
    range_code: int
    cx: float
    next_range: int


def range_codes(bit0, bit1, level):
    return (np.asarray(bit0) > level).astype(int) + 2 * (np.asarray(bit1) > level).astype(int)


def conversions(time, vout, smpr, smps, bit0, bit1, cx, level):
    """Every conversion that has an smpr fall after it, which ends its range decision."""
    reset_edges = crossings(time, smpr, level, -1)
    codes = range_codes(bit0, bit1, level)
    result = []
    for t_reset, t_signal in strobe_pairs(time, smpr, smps, level):
        later = reset_edges[reset_edges > t_signal]
        if later.size == 0:
            continue
        reading = float(sample(time, vout, t_signal)[0] - sample(time, vout, t_reset)[0])
        code = int(codes[np.searchsorted(time, t_signal)])
        next_code = int(codes[np.searchsorted(time, later[0])])
        result.append(Conversion(reading, code, float(sample(time, cx, t_signal)[0]), next_code))
    return result


def expected_range(code, ideal):
    if ideal > UP_AT * FULL_SCALE and code < 2:
        return code + 1
    if ideal < DOWN_AT * FULL_SCALE and code > 0:
        return code - 1
    return code


def judge(items, vp, cref, cu, expected_count, skip=3):
    """Count wrong conversions; a missing range or a short record counts too."""
    if len(items) != expected_count:
        raise ValueError(f"{len(items)} conversions in the record, {expected_count} expected")
    if not (vp > 0 and cref > 0 and cu > 0):
        raise ValueError("vp, cref and cu must be positive")
    wrong = []
    seen = set()
    for number, item in enumerate(items):
        if number < skip:
            continue
        if item.range_code not in UNITS:
            wrong.append((number, "range code"))
            continue
        seen.add(item.range_code)
        ideal = vp * (item.cx - cref) / (UNITS[item.range_code] * cu)
        if ideal <= JUDGED_UP_TO * FULL_SCALE and abs(item.reading - ideal) > READING_TOLERANCE * FULL_SCALE:
            wrong.append((number, f"reading {item.reading:.4f} V, ideal {ideal:.4f} V"))
            continue
        near = min(abs(ideal - UP_AT * FULL_SCALE), abs(ideal - DOWN_AT * FULL_SCALE)) < GUARD * FULL_SCALE
        if not near and item.next_range != expected_range(item.range_code, ideal):
            wrong.append((number, f"next range {item.next_range} after {item.range_code} at {ideal:.4f} V"))
    missing = sorted(set(UNITS) - seen)
    for code in missing:
        wrong.append((None, f"range {code} never used"))
    return wrong
