# ============================================================================
# ramp.py   Conversion readings and the autorange judgement
# ============================================================================
import re
import sys
from dataclasses import dataclass
from pathlib import Path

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

# graded ramp, Cx - Cref in F for 1 V of output on each range
SPAN = {code: FULL_SCALE * units * 0.25e-12 / 1.2 for code, units in UNITS.items()}
RAMP_TOP = 3e-12
COARSE_STEP = 0.10
FINE_STEP = 0.02
FINE_ZONE = 0.08
SETTLING_CONVERSIONS = 3
MINIMUM_POINTS = 6
EPSILON = 1e-18                              # F, far below any step


@dataclass
class Conversion:
    reading: float
    range_code: int
    cx: float
    next_range: int


def range_codes(bit0, bit1, level):
    return (np.asarray(bit0) > level).astype(int) + 2 * (np.asarray(bit1) > level).astype(int)


def range_at(time, bit0, bit1, level, moment):
    """Range code of the first time point at or after moment."""
    return int(range_codes(bit0, bit1, level)[np.searchsorted(time, moment)])


def conversions(time, vout, smpr, smps, bit0, bit1, cx, level, lag=0.0):
    """Every conversion that has an smpr fall after it, which ends its range decision.

    With lag, vout is sampled that long after each strobe's fall.
    """
    reset_edges = crossings(time, smpr, level, -1)
    result = []
    for t_reset, t_signal in strobe_pairs(time, smpr, smps, level):
        later = reset_edges[reset_edges > t_signal]
        if later.size == 0:
            continue
        reading = float(sample(time, vout, t_signal + lag)[0] - sample(time, vout, t_reset + lag)[0])
        code = range_at(time, bit0, bit1, level, t_signal)
        next_code = range_at(time, bit0, bit1, level, later[0])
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


# ----------------------------------------------------------------------------
# Graded ramp
# ----------------------------------------------------------------------------
def thresholds(code):
    """(Cx - Cref, range) of the thresholds that move range code."""
    found = []
    if code < 2:
        found.append((UP_AT * SPAN[code], code))
    if code > 0:
        found.append((DOWN_AT * SPAN[code], code))
    return found


def ideal_next(code, delta):
    return expected_range(code, delta / SPAN[code] * FULL_SCALE)


def ideal_ranges(sequence):
    """Range of every conversion when each decision follows the rule, starting on 4 pF."""
    code = 2
    codes = []
    for delta in sequence:
        codes.append(code)
        code = ideal_next(code, delta)
    return codes


def zone(threshold):
    """Fine-step zone of a threshold (value, range)."""
    value, code = threshold
    return value - FINE_ZONE * SPAN[code], value + FINE_ZONE * SPAN[code]


def _next_point(delta, code, crossed, rising):
    """Next Cx - Cref: coarse steps of the active range, fine steps inside a zone."""
    direction = 1 if rising else -1
    zones = thresholds(code) + ([crossed] if crossed else [])
    step = COARSE_STEP * SPAN[code]
    for threshold in zones:
        low, high = zone(threshold)
        # A zone counts from the edge a point enters it by to the edge it leaves by.
        if (low - EPSILON <= delta < high - EPSILON) if rising else (low + EPSILON < delta <= high + EPSILON):
            step = min(step, FINE_STEP * SPAN[threshold[1]])
    target = delta + direction * step
    for threshold in zones:
        low, high = zone(threshold)
        edge = low if rising else high
        if direction * (edge - delta) > EPSILON and direction * (target - edge) > EPSILON:
            target = edge
    return target


def graded_sequence(top=RAMP_TOP):
    """Cx - Cref of every conversion: three at zero, up to top and back to zero."""
    sequence = [0.0] * SETTLING_CONVERSIONS
    code = 2
    for delta in sequence:
        code = ideal_next(code, delta)
    delta = 0.0
    crossed = None
    for rising in (True, False):
        while (delta < top - EPSILON) if rising else (delta > EPSILON):
            delta = _next_point(delta, code, crossed, rising)
            delta = min(delta, top) if rising else max(delta, 0.0)
            sequence.append(delta)
            following = ideal_next(code, delta)
            if following != code:
                level = UP_AT if rising else DOWN_AT
                crossed = (level * SPAN[code], code)
            elif crossed and not zone(crossed)[0] <= delta <= zone(crossed)[1]:
                crossed = None
            code = following
        crossed = None
    return sequence


def grading_faults(sequence, top=RAMP_TOP):
    """Every breach of the ramp's step rules; an empty list means the ramp is graded."""
    faults = []
    values = list(sequence)
    if values[:SETTLING_CONVERSIONS] != [0.0] * SETTLING_CONVERSIONS:
        faults.append("the first conversions do not stand at Cref")
    peak = int(np.argmax(values))
    if abs(values[peak] - top) > EPSILON or abs(values[-1]) > EPSILON:
        faults.append("the ramp does not reach the top and return to Cref")
    codes = ideal_ranges(values)

    # step sizes
    for number in range(SETTLING_CONVERSIONS, len(values)):
        before, after = values[number - 1], values[number]
        if (number <= peak) != (after >= before):
            faults.append(f"conversion {number} steps the wrong way")
        step = abs(after - before)
        active = codes[number]
        limit = COARSE_STEP * SPAN[active]
        for threshold in thresholds(active):
            low, high = zone(threshold)
            if max(low, min(before, after)) < min(high, max(before, after)) - EPSILON:
                limit = min(limit, FINE_STEP * SPAN[threshold[1]])
        if step > limit * (1 + 1e-9):
            faults.append(f"conversion {number}: step of {step * 1e15:.2f} fF on range {active}, "
                          f"{limit * 1e15:.2f} fF allowed")

    # every threshold crossed in its guard band and just outside on both sides
    for rising, part in ((True, values[:peak + 1]), (False, values[peak:])):
        for code in UNITS:
            for value, owner in thresholds(code):
                if (value == UP_AT * SPAN[owner]) != rising:
                    continue
                band = GUARD * SPAN[owner]
                outer = FINE_ZONE * SPAN[owner]
                inside = [x for x in part if abs(x - value) < band]
                below = [x for x in part if value - outer <= x <= value - band]
                above = [x for x in part if value + band <= x <= value + outer]
                if not (inside and below and above):
                    faults.append(f"threshold at {value * 1e15:.1f} fF ({'up' if rising else 'down'}) "
                                  f"lacks a point in or beside its guard band")

    # six readings or more on every range in each direction
    for rising, first, last in ((True, SETTLING_CONVERSIONS, peak + 1), (False, peak + 1, len(values))):
        for code in UNITS:
            count = sum(1 for number in range(first, last) if codes[number] == code)
            if count < MINIMUM_POINTS:
                faults.append(f"range {code} is read {count} times {'rising' if rising else 'falling'}")
    return faults


def deck_table(path, name="cx_table"):
    """Cx - Cref of every conversion from the pwl table of a deck's .func."""
    text = Path(path).read_text()
    head = f".func {name}(k) {{pwl(k,"
    start = text.find(head)
    if start < 0:
        raise ValueError(f"{path}: no .func {name}")
    end = text.find(")}", start)
    if end < 0:
        raise ValueError(f"{path}: {name} is not closed")
    body = text[start + len(head):end]
    fields = [field.strip() for field in re.sub(r"\n\+", " ", body).split(",") if field.strip()]
    try:
        numbers = [float(field) for field in fields]
    except ValueError as error:
        raise ValueError(f"{path}: unreadable {name} entry ({error})") from None
    if len(numbers) % 2:
        raise ValueError(f"{path}: {name} has an odd number of entries")
    pairs = list(zip(numbers[0::2], numbers[1::2]))
    if [index for index, _ in pairs] != list(range(len(pairs))):
        raise ValueError(f"{path}: {name} does not count conversions from 0")
    return [value * 1e-15 for _, value in pairs]


def table_text(sequence, name="cx_table", per_line=4):
    """A deck's .func table, Cx - Cref in fF for each conversion."""
    pairs = [f"{number}, {value * 1e15:.4f}" for number, value in enumerate(sequence)]
    lines = [f".func {name}(k) {{pwl(k,"]
    for first in range(0, len(pairs), per_line):
        chunk = ", ".join(pairs[first:first + per_line])
        last = first + per_line >= len(pairs)
        lines.append(f"+ {chunk}{')}' if last else ','}")
    return "\n".join(lines)


# Short demonstration: two or three readings on each range, up and down.
DEMO_FF = (0, 0, 0, 100, 195, 400, 600, 800, 1500, 2500, 3000, 2000, 1000, 380, 300, 200, 90, 40, 0)


def demo_sequence():
    return [value * 1e-15 for value in DEMO_FF]


def main(argv):
    if argv[1:] != ["table"]:
        raise SystemExit("usage: python3 -m havcap.ramp table")
    sequence = graded_sequence()
    faults = grading_faults(sequence)
    if faults:
        raise SystemExit("\n".join(faults))
    print(f".param conversions = {{demo ? {len(DEMO_FF)} : {len(sequence)}}}")
    print(table_text(sequence))
    print(table_text(demo_sequence(), name="demo_table"))


if __name__ == "__main__":
    main(sys.argv)
