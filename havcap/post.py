# ============================================================================
# post.py   Figures from bench results, printed as name = value
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, ramp
from .signals import crossings
from .raw import read_raw, vector

RAMP_CONVERSIONS = 203
REFERENCE_VOLTS = 1.2
REFERENCE_CX = 4e-12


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
    unit = read_values(folder / "ramp_unit.txt")["cu_farad"]
    time = vector(data, "time")
    items = ramp.conversions(
        time, vector(data, "vout"), vector(data, "smpr"), vector(data, "smps"),
        vector(data, "range0"), vector(data, "range1"), vector(data, "cx_value"),
        logic_level())
    wrong = ramp.judge(items, REFERENCE_VOLTS, REFERENCE_CX, unit, RAMP_CONVERSIONS)

    with open(folder / "ramp_readings.csv", "w") as table:
        table.write("conversion,cx_minus_cref_pf,range,reading_v,next_range\n")
        for number, item in enumerate(items):
            table.write(f"{number},{(item.cx - REFERENCE_CX) * 1e12:.5f},{item.range_code},"
                        f"{item.reading:.6f},{item.next_range}\n")
    for number, reason in wrong:
        print(f"wrong conversion {number}: {reason}")
    print(f"conversions = {len(items)}")
    print(f"wrong_conversions = {len(wrong)}")


def transient(folder, name):
    data = read_raw(folder / name)
    return data, vector(data, "time")


def step_times(time, plate):
    """The Cx plate falls from vref to ground at the start of integration."""
    return crossings(time, plate, REFERENCE_VOLTS / 2, -1)


STROBE_LAG = 20e-9


def settle_figures(folder):
    data, time = transient(folder, "settle.raw")
    steps = step_times(time, vector(data, "cx_plate"))
    steps = steps[steps + 16e-6 <= time[-1]]
    if steps.size == 0:
        raise SystemExit("settle: no integration step with 16 us after it")
    vout = vector(data, "vout")
    seconds = measure.settle_time(time, vout, steps[-1])
    print(f"settle_us = {seconds * 1e6:.4f}")

    # An ADC strobe that lags smpr by 20 ns must see the same reset level.
    strobes = crossings(time, vector(data, "smpr"), logic_level(), -1)
    strobes = strobes[strobes < steps[-1]]
    if strobes.size == 0:
        raise SystemExit("settle: no smpr strobe before the step")
    before, after = np.interp([strobes[-1], strobes[-1] + STROBE_LAG], time, vout)
    print(f"strobe_hold_mv = {abs(after - before) * 1e3:.4f}")


def reading_list(folder, name, count):
    data, time = transient(folder, name)
    values = measure.readings(time, vector(data, "vout"), vector(data, "smpr"),
                              vector(data, "smps"), logic_level())
    if len(values) < count:
        raise SystemExit(f"{name}: {len(values)} conversions, {count} expected")
    return values


def stray_figures(folder):
    without = reading_list(folder, "stray_0p.raw", 3)[2]
    with_stray = reading_list(folder, "stray_5p.raw", 3)[2]
    print(f"reading_0p_v = {without:.6f}")
    print(f"reading_5p_v = {with_stray:.6f}")
    print(f"change_pct = {measure.change_pct(without, with_stray):.5f}")


def inl_figures(folder):
    values = reading_list(folder, "inl.raw", 12)[3:12]
    for step, value in enumerate(values):
        print(f"inl_step{step}_v = {value:.6f}")
    print(f"inl_pct = {measure.endpoint_inl_pct(values):.5f}")


def leak_figures(folder):
    data, time = transient(folder, "leak.raw")
    steps = step_times(time, vector(data, "cx_plate"))
    if steps.size < 3 or steps[2] + 40e-6 > time[-1]:
        raise SystemExit("leak: no third integration step with 40 us after it")
    vout = vector(data, "vout")
    start, end = np.interp([steps[2] + 4e-6, steps[2] + 40e-6], time, vout)
    print(f"droop_mv = {abs(end - start) * 1e3:.4f}")


def offset_figures(folder):
    value = reading_list(folder, "offset.raw", 4)[3]
    print(f"zero_mv = {value * 1e3:.4f}")


NOISE_INTERVAL = 15 * 312.5e-9
NOISE_SENSITIVITY = REFERENCE_VOLTS / 0.25e-12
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
                                   NOISE_INTERVAL)
    print(f"vout_rms_uv = {rms * 1e6:.3f}")
    print(f"cx_rms_ff = {rms / NOISE_SENSITIVITY * 1e15:.5f}")


def loop_figures(folder):
    operating_point(folder / "loop_op.txt")
    margins = read_values(folder / "loop_margins.txt")
    for name, value in margins.items():
        print(f"{name} = {value:.4f}")
    cases = [value for name, value in margins.items() if name.startswith("pm_")]
    if len(cases) != 3:
        raise SystemExit("loop: three phase margins expected")
    print(f"pm_deg = {min(cases):.4f}")


STARTUP_RAMP_END = 10e-6
STARTUP_RELEASE = 192 * 312.5e-9 + 100e-9
STARTUP_IDEAL = 0.5


def startup_figures(folder):
    values = read_values(folder / "startup_values.txt")
    data, time = transient(folder, "startup.raw")
    settle = max(measure.settled_after(time, vector(data, name), STARTUP_RAMP_END)
                 for name in ("i(vprobe_ibn)", "i(vprobe_ibp)"))
    print(f"time_us = {settle * 1e6:.4f}")
    print(f"vref_ua_no_dvdd = {values['vref_ua_no_dvdd']:.4f}")

    level = logic_level()
    signal_edges = crossings(time, vector(data, "smps"), level, -1)
    readings = measure.readings(time, vector(data, "vout"), vector(data, "smpr"),
                                vector(data, "smps"), level)
    ideal = REFERENCE_VOLTS * (0.5 * 1e-12 / 1.2) / (4 * values["cu_farad"])
    good = [edge for edge, value in zip(signal_edges[-len(readings):], readings)
            if abs(value - ideal) <= 0.01]
    if not good:
        raise SystemExit("startup: no reading within 1% of full scale")
    print(f"first_reading_us = {(good[0] - STARTUP_RELEASE) * 1e6:.4f}")


BENCHES = {
    "ramp": ramp_figures,
    "settle": settle_figures,
    "stray": stray_figures,
    "inl": inl_figures,
    "leak": leak_figures,
    "offset": offset_figures,
    "noise": noise_figures,
    "loop": loop_figures,
    "startup": startup_figures,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m havcap.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](run_folder())


if __name__ == "__main__":
    main(sys.argv)
