# ============================================================================
# post.py   Figures from bench results, printed as name = value
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, ramp, terminals
from .model import SAMPLE_INTERVAL
from .signals import crossings
from .raw import read_raw, vector

REFERENCE_VOLTS = 1.2
REFERENCE_CX = 4e-12
ADC_LAGS = (2e-9, 5e-9, 20e-9)               # ADC sample times after a strobe's fall


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def read_values(path):
    """name = value lines written by a deck."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def logic_level():
    return 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.2"))


def ramp_figures(folder):
    data = read_raw(folder / "ramp.raw")
    values = read_values(folder / "ramp_unit.txt")
    unit = values["cu_farad"]
    expected = len(ramp.demo_sequence() if values["demo"] else ramp.graded_sequence())
    if values["conversions"] != expected:
        raise SystemExit(f"ramp: the deck ran {values['conversions']:.0f} conversions, its table has {expected}")
    signals = [vector(data, name) for name in ("time", "vout", "smpr", "smps", "range0", "range1", "cx_value")]
    items = ramp.conversions(*signals, logic_level())
    wrong = ramp.judge(items, REFERENCE_VOLTS, REFERENCE_CX, unit, expected)

    with open(folder / "ramp_readings.csv", "w") as table:
        table.write("conversion,cx_minus_cref_pf,range,reading_v,next_range\n")
        for number, item in enumerate(items):
            table.write(f"{number},{(item.cx - REFERENCE_CX) * 1e12:.5f},{item.range_code},"
                        f"{item.reading:.6f},{item.next_range}\n")
    for number, reason in wrong:
        print(f"wrong conversion {number}: {reason}")
    print(f"conversions = {len(items)}")
    print(f"wrong_conversions = {len(wrong)}")

    # the same judgement with the ADC sampling late
    late = set()
    for lag in ADC_LAGS:
        late_items = ramp.conversions(*signals, logic_level(), lag)
        for number, reason in ramp.judge(late_items, REFERENCE_VOLTS, REFERENCE_CX, unit, expected):
            print(f"wrong conversion {number} sampled {lag * 1e9:.0f} ns late: {reason}")
            late.add(number if number is not None else reason)
    print(f"late_wrong_conversions = {len(late)}")


def transient(folder, name):
    data = read_raw(folder / name)
    return data, vector(data, "time")


def step_times(time, plate):
    """The Cx plate falls from vref to ground at the start of integration."""
    return crossings(time, plate, REFERENCE_VOLTS / 2, -1)


def settle_figures(folder):
    data, time = transient(folder, "settle.raw")
    steps = step_times(time, vector(data, "cx_plate"))
    steps = steps[steps + 16e-6 <= time[-1]]
    if steps.size == 0:
        raise SystemExit("settle: no integration step with 16 us after it")
    vout = vector(data, "vout")
    seconds = measure.settle_time(time, vout, steps[-1])
    print(f"settle_us = {seconds * 1e6:.4f}")


def reading_list(folder, name, count):
    data, time = transient(folder, name)
    values = measure.readings(time, vector(data, "vout"), vector(data, "smpr"),
                              vector(data, "smps"), logic_level())
    if len(values) < count:
        raise SystemExit(f"{name}: {len(values)} conversions, {count} expected")
    return values


def stray_figures(folder):
    without = reading_list(folder, "stray_0p.raw", 1)[0]
    with_stray = reading_list(folder, "stray_5p.raw", 1)[0]
    print(f"reading_0p_v = {without:.6f}")
    print(f"reading_5p_v = {with_stray:.6f}")
    print(f"change_pct = {measure.change_pct(without, with_stray):.5f}")


def inl_figures(folder):
    values = reading_list(folder, "inl.raw", 9)[:9]
    for step, value in enumerate(values):
        print(f"inl_step{step}_v = {value:.6f}")
    print(f"inl_pct = {measure.endpoint_inl_pct(values):.5f}")


LEAK_START = 4e-6
LEAK_END = 40e-6


def leak_change(time, plate, vout):
    """vout at LEAK_END after the first integration step less vout at LEAK_START."""
    steps = step_times(time, plate)
    if steps.size < 1 or steps[0] + LEAK_END > time[-1]:
        raise SystemExit("leak: no integration step with 40 us after it")
    start, end = np.interp([steps[0] + LEAK_START, steps[0] + LEAK_END], time, vout)
    return float(end - start)


def leak_figures(folder):
    data, time = transient(folder, "leak.raw")
    change = leak_change(time, vector(data, "cx_plate"), vector(data, "vout"))
    print(f"droop_mv = {abs(change) * 1e3:.4f}")


def offset_figures(folder):
    value = reading_list(folder, "offset.raw", 1)[0]
    print(f"zero_mv = {value * 1e3:.4f}")


PEDESTAL_RANGES = (3, 2, 2)                  # conversions on 0.25, 1 and 4 pF, in that order


def pedestal_figures(folder):
    data, time = transient(folder, "pedestal.raw")
    level = logic_level()
    vout = vector(data, "vout")
    smpr, smps = vector(data, "smpr"), vector(data, "smps")
    steps = measure.reset_steps(time, vout, vector(data, "xrig.rst"), smpr, level)
    pairs = measure.strobe_pairs(time, smpr, smps, level)
    count = sum(PEDESTAL_RANGES)
    if min(len(steps), len(pairs)) < count:
        raise SystemExit(f"pedestal: {len(steps)} resets and {len(pairs)} readings, {count} expected")
    pairs = np.array(pairs[:count])
    bit0, bit1 = vector(data, "range0"), vector(data, "range1")
    ranges = [ramp.range_at(time, bit0, bit1, level, strobe) for strobe in pairs[:, 0]]
    expected = [code for code, number in enumerate(PEDESTAL_RANGES) for _ in range(number)]
    if ranges != expected:
        raise SystemExit(f"pedestal: ranges {ranges}, {expected} expected")
    steps = steps[:count]
    values = measure.readings(time, vout, smpr, smps, level)[:count]
    for number, (code, step, value) in enumerate(zip(ranges, steps, values)):
        print(f"conversion {number}: range {code}, step {step * 1e3:+.3f} mV, reading {value * 1e3:+.4f} mV")
    fine = [number for number, code in enumerate(ranges) if code == 0]
    print(f"pedestal_mv = {max(abs(step) for step in steps) * 1e3:.4f}")
    print(f"zero_mv = {max(abs(values[number]) for number in fine) * 1e3:.4f}")

    # An ADC that samples late must read what the strobe edges read.
    late = [value for lag in ADC_LAGS
            for value in measure.readings(time, vout, smpr, smps, level, lag)[:count]]
    print(f"strobe_hold_mv = {measure.strobe_hold(time, vout, pairs.ravel(), ADC_LAGS) * 1e3:.4f}")
    print(f"late_zero_mv = {max(abs(value) for value in late) * 1e3:.4f}")


OPERATING_POINT_LIMIT = 0.1


def operating_point(path):
    offset = read_values(path)["op_vout_minus_vcm"]
    print(f"op_vout_minus_vcm_v = {offset:.5f}")
    if abs(offset) > OPERATING_POINT_LIMIT:
        raise SystemExit(f"vout is {offset:.3f} V from vcm at the operating point")


def noise_figures(folder):
    operating_point(folder / "noise_op.txt")
    data = read_raw(folder / "noise.raw")
    rms = measure.two_sample_noise(vector(data, "frequency"), vector(data, "onoise_spectrum"),
                                   SAMPLE_INTERVAL)
    unit = read_values(folder / "noise_unit.txt")["cu_farad"]
    if not 0.1e-12 < unit < 0.5e-12:
        raise SystemExit(f"noise: unit capacitor of {unit:.4g} F is not a 0.25 pF unit")
    print(f"vout_rms_uv = {rms * 1e6:.3f}")
    print(f"cu_ff = {unit * 1e15:.3f}")
    print(f"cx_rms_ff = {rms * unit / REFERENCE_VOLTS * 1e15:.5f}")


def read_table(path):
    """Columns of a wrdata table with vector names in its first line."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another width")
    return {name: rows[:, column] for column, name in enumerate(names)}


RIPPLE_LOW = 1e3
RIPPLE_HIGH = 1e6
RIPPLE_POINT = 22e3
FARAD_PER_VOLT_TO_FF_PER_MV = 1e12


def ripple_figures(folder):
    operating_point(folder / "ripple_op.txt")
    unit = read_values(folder / "ripple_unit.txt")["cu_farad"]
    if not 0.1e-12 < unit < 0.5e-12:
        raise SystemExit(f"ripple: unit capacitor of {unit:.4g} F is not a 0.25 pF unit")
    table = read_table(folder / "ripple_ac.txt")
    frequency = table["frequency"]
    gain = table["gain_re"] + 1j * table["gain_im"]

    # referred to Cx, fF per mV of ripple
    scale = unit / REFERENCE_VOLTS * FARAD_PER_VOLT_TO_FF_PER_MV
    worst_hz, worst = measure.worst_supply_gain(frequency, gain, SAMPLE_INTERVAL, RIPPLE_LOW, RIPPLE_HIGH)
    point = measure.supply_gain_at(frequency, gain, SAMPLE_INTERVAL, RIPPLE_POINT)
    print(f"cu_ff = {unit * 1e15:.3f}")
    print(f"worst_khz = {worst_hz / 1e3:.3f}")
    print(f"supply_22khz_ff_per_mv = {point * scale:.5f}")
    print(f"supply_ff_per_mv = {worst * scale:.5f}")


LOOP_CASES = {1: "reset_cref", 2: "reset_cref3p", 3: "range4"}


def loop_figures(folder):
    operating_point(folder / "loop_op.txt")
    table = read_table(folder / "loop_ac.txt")
    margins = []
    for number, name in LOOP_CASES.items():
        tv = table[f"tv{number}_re"] + 1j * table[f"tv{number}_im"]
        ix = table[f"ix{number}_re"] + 1j * table[f"ix{number}_im"]
        gain = measure.tian_loop_gain(tv, ix)
        crossover, margin = measure.phase_margin(table["frequency"], gain)
        print(f"pm_{name}_deg = {margin:.4f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.4f}")
        margins.append(margin)
    print(f"pm_deg = {min(margins):.4f}")


STARTUP_RAMP_END = 10e-6
STARTUP_IDEAL = 0.5


def startup_figures(folder):
    values = read_values(folder / "startup_values.txt")
    data, time = transient(folder, "startup.raw")
    settle = max(measure.settled_after(time, vector(data, name), STARTUP_RAMP_END)
                 for name in ("i(vprobe_ibn)", "i(vprobe_ibp)"))
    print(f"time_us = {settle * 1e6:.4f}")
    print(f"vref_ua_no_dvdd = {values['vref_ua_no_dvdd']:.4f}")
    print(f"vref_peak_ua_no_dvdd = {values['vref_peak_ua_no_dvdd']:.4f}")
    print(f"exc_drive_peak_v = {values['exc_drive_peak_v']:.4f}")
    print(f"vref_first_ua = {values['vref_first_ua']:.4f}")

    level = logic_level()
    signal_edges = crossings(time, vector(data, "smps"), level, -1)
    readings = measure.readings(time, vector(data, "vout"), vector(data, "smpr"),
                                vector(data, "smps"), level)
    ideal = REFERENCE_VOLTS * (0.5 * 1e-12 / 1.2) / (4 * values["cu_farad"])
    good = [edge for edge, value in zip(signal_edges[-len(readings):], readings)
            if abs(value - ideal) <= 0.01]
    if not good:
        raise SystemExit("startup: no reading within 1% of full scale")
    print(f"first_reading_us = {(good[0] - values['release_s']) * 1e6:.4f}")


def reference_figures(folder):
    level = logic_level()
    runs = {}
    for name in ("coarse", "fine"):
        data, time = transient(folder, f"reference_{name}.raw")
        runs[name] = ramp.conversions(time, vector(data, "vout"), vector(data, "smpr"),
                                      vector(data, "smps"), vector(data, "range0"),
                                      vector(data, "range1"), vector(data, "cx_value"), level)
    coarse, fine = runs["coarse"], runs["fine"]
    if len(coarse) != len(fine) or len(coarse) < 10:
        raise SystemExit(f"reference: {len(coarse)} and {len(fine)} conversions")
    differences = []
    for number, (first, second) in enumerate(zip(coarse, fine)):
        if first.range_code != second.range_code:
            raise SystemExit(f"reference: conversion {number} ran on ranges {first.range_code} and {second.range_code}")
        difference = (first.reading - second.reading) * 1e3
        differences.append(abs(difference))
        print(f"conversion {number}: range {first.range_code}, {first.reading:.5f} V, "
              f"{difference:+.4f} mV against reltol 1e-4")
    print(f"reference_diff_mv = {max(differences):.4f}")


STRESS_CELLS = ("comparator",)
STRESS_SHOWN = 5


def stress_figures(folder):
    data = read_raw(folder / "stress.raw")
    found = terminals.devices(terminals.simulated_netlist(folder), STRESS_CELLS)
    peaks = terminals.peak_voltages(found, data)
    worst = sorted(peaks, key=peaks.get, reverse=True)
    for name in worst[:STRESS_SHOWN]:
        print(f"device {name}: {peaks[name]:.4f} V")
    print(f"devices = {len(peaks)}")
    print(f"terminal_peak_v = {peaks[worst[0]]:.4f}")


BENCHES = {
    "ramp": ramp_figures,
    "settle": settle_figures,
    "stray": stray_figures,
    "inl": inl_figures,
    "leak": leak_figures,
    "offset": offset_figures,
    "pedestal": pedestal_figures,
    "noise": noise_figures,
    "ripple": ripple_figures,
    "loop": loop_figures,
    "startup": startup_figures,
    "reference": reference_figures,
    "stress": stress_figures,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m havcap.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](run_folder())


if __name__ == "__main__":
    main(sys.argv)
