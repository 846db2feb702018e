# ============================================================================
# model_bench.py   Model parameters from blocks, compared with transistors
# ============================================================================
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import model
from .measure import readings, strobe_pairs
from .post import LEAK_END, LEAK_START, leak_change, logic_level, read_table, read_values
from .ramp import range_at
from .raw import read_raw, vector
from .signals import sample

ROOT = Path(__file__).resolve().parent.parent

LEVELS         = (0.0, 0.3, 0.6, 0.9, 1.2)    # vout above the reset level, V
TEMPERATURES   = (-40.0, 27.0, 125.0)
CAPACITANCE_HZ = 1e6
MID_RANGE      = 1                            # the agreement row's mid-scale case
FINE_RANGE     = 0                            # 90% of full scale with 5 pF stray
LEAK_RANGE     = 1
LEAK_TEMP      = 125.0

PORTS = {
    "ota":        "inp inn out rst rstb ibn ibp avdd avss",
    "bias":       "ibn ibp avdd avss",
    "tg_rst":     "sum out vcm en enb avdd avss",
    "cf_bank":    "sum out s0 s0b s1 s1b s2 s2b avdd avss",
    "ladder":     "vref t_hi t_lo vcm vcm_div fast fastb avdd avss",
    "vcm_hold":   "vcm hold track trackb avdd avss",
    "rst_driver": "in en enb avdd avss",
}

# ngspice reports most failures in its log and still exits with 0.
FAILURE = re.compile(r"(?i)\b(error|fail\w*|abort\w*|too small|singular|cannot|can't|not found|no such|unknown)\b")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Environment and netlist
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def subcircuit_ports(text):
    """{name: port list} of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            ports[fields[1].lower()] = " ".join(names).lower()
    return ports


def check_ports(netlist_text):
    found = subcircuit_ports(netlist_text)
    for cell, expected in PORTS.items():
        if cell not in found:
            raise BenchError(f"block netlist has no subcircuit {cell}")
        if found[cell] != expected:
            raise BenchError(f"{cell} ports are '{found[cell]}', the model's decks expect '{expected}'")


def resolve_root(path):
    """Deck text with $ROOT includes of project files inlined, as signoff does for plain decks."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(resolve_root(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def subcircuit_body(text, name):
    """Element lines of one .subckt, continuation lines joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    body, inside = [], False
    for line in joined.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        elif inside and fields[0] == ".ends":
            return body
        elif inside:
            body.append(line)
    raise BenchError(f"netlist has no subcircuit {name}")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?f?", text.lower())
    if not match:
        raise BenchError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wire_load(text, subcircuit, node):
    """Capacitance of the cparasitic wire loads and capacitors on node inside subcircuit."""
    total, count = 0.0, 0
    for line in subcircuit_body(text, subcircuit):
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower[0].startswith("x") and "cparasitic" in lower:
            model_at = lower.index("cparasitic")
            nodes = lower[1:model_at]
            values = [field.split("=", 1)[1] for field in lower[model_at + 1:] if field.startswith("c=")]
        elif lower[0].startswith("c") and len(fields) >= 4:
            nodes, values = lower[1:3], [lower[3]]
        else:
            continue
        if node not in nodes:
            continue
        if len(values) != 1:
            raise BenchError(f"{fields[0]}: no capacitance on the line")
        total += spice_number(values[0])
        count += 1
    if count == 0:
        raise BenchError(f"{subcircuit} has no wire load on {node}")
    return total


def with_corner(template_text, env, temp=None):
    """Title line, then the corner's header, temperature and netlist, then the rest."""
    title, _, body = template_text.partition("\n")
    lines = [title, f".include {env['SIGNOFF_HEADER']}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    return "\n".join(lines) + "\n" + body + "\n"


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def run_ngspice(folder, name, text):
    """Run one deck on one thread; return its CPU seconds."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return seconds


def values_file(path, names):
    """name = value lines, every one of names present and finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    values = read_values(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{path.name}: {', '.join(bad)} not finite")
    return values


def table_file(path, names, rows=None):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    for name in names:
        if not np.all(np.isfinite(table[name])):
            raise BenchError(f"{path.name}: {name} not finite")
        if rows is not None and table[name].size != rows:
            raise BenchError(f"{path.name}: {table[name].size} rows of {name}, {rows} expected")
    return table


# ----------------------------------------------------------------------------
# Block deck
# ----------------------------------------------------------------------------
def blocks_text(env, temp, reference_volts):
    ranges = range(len(model.NOMINAL_CF))
    lines = ["* model_blocks: amplifier, bank, reset switch and vcm at one temperature",
             ".param vcm = {0.45*vdd}",
             f".include {ROOT / 'benches' / 'model_blocks.inc'}"]

    for index, level in enumerate(LEVELS):
        lines += [f"vinp{index} inp{index} 0 dc {{vcm}} ac 1",
                  f"xamp{index} inp{index} inn{index} out{index} amp_case shift={level:g}"]
    lines += ["xamp_in  amp_port drive_in=1", "xamp_out amp_port drive_out=1"]
    for group in ranges:
        for index, level in enumerate(LEVELS):
            lines.append(f"xbank{group}_{index} bank_case sel{group}=1 level={level:g}")
        lines.append(f"xbank{group}_sum bank_case sel{group}=1 drive_sum=1")
    for index, level in enumerate(LEVELS):
        lines.append(f"xswitch{index} switch_case level={level:g}")
    lines += ["xswitch_sum switch_case drive_sum=1",
              "xhold hold_case drive=1",
              f"vvref vref 0 dc {reference_volts:.9g} ac 1",
              "xvcm vref hold vcm_case",
              "* The reset-mode plate in the amplifier floats while rst is low.",
              ".option rshunt=1e15"]

    # operating point
    control = [".control", "op"]
    op_names = []
    for index in range(len(LEVELS)):
        control.append(f"let shift{index} = v(out{index}) - v(inp{index})")
        op_names.append(f"shift{index}")
    for group in ranges:
        for index in range(len(LEVELS)):
            control.append(f"let bank{group}_{index}_leak = i(v.xbank{group}_{index}.vsum)")
            op_names.append(f"bank{group}_{index}_leak")
    for index in range(len(LEVELS)):
        control.append(f"let switch{index}_leak = i(v.xswitch{index}.vsum)")
        op_names.append(f"switch{index}_leak")
    control.append("let hold_leak = i(v.xhold.vhold)")
    op_names.append("hold_leak")
    control.append(f"print {' '.join(op_names)} > model_op.txt")

    # open-loop gain
    control.append("ac dec 20 1 1g")
    gain_names = []
    for index in range(len(LEVELS)):
        control += [f"let gain{index} = v(out{index}) / (v(inp{index}) - v(inn{index}))",
                    f"let gain{index}_re = real(gain{index})",
                    f"let gain{index}_im = imag(gain{index})"]
        gain_names += [f"gain{index}_re", f"gain{index}_im"]
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                f"wrdata model_gain.txt {' '.join(gain_names)}"]

    # capacitances at one frequency
    control += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "let omega = 2 * pi * real(frequency)"]
    cap_names = []
    for group in ranges:
        for index in range(len(LEVELS)):
            control.append(f"let bank{group}_{index}_cf = imag(i(v.xbank{group}_{index}.vsum)) / omega")
            cap_names.append(f"bank{group}_{index}_cf")
        control.append(f"let bank{group}_sum = -imag(i(v.xbank{group}_sum.vsum)) / omega")
        cap_names.append(f"bank{group}_sum")
    for index in range(len(LEVELS)):
        control.append(f"let switch{index}_cf = imag(i(v.xswitch{index}.vsum)) / omega")
        cap_names.append(f"switch{index}_cf")
    control += ["let switch_sum = -imag(i(v.xswitch_sum.vsum)) / omega",
                "let amp_input = -imag(i(v.xamp_in.vin)) / omega",
                "let amp_coupling = imag(i(v.xamp_out.vin)) / omega",
                "let hold_cap = -imag(i(v.xhold.vhold)) / omega"]
    cap_names += ["switch_sum", "amp_input", "amp_coupling", "hold_cap"]
    control.append(f"print {' '.join(cap_names)} > model_ac.txt")

    # noise
    # Each noise run leaves its integrated plot current, and the density plot
    # just before it. Their numbers depend on the analyses run before.
    control += ["noise v(out0) vinp0 dec 20 1 1g", "setplot previous",
                "wrdata model_amp_noise.txt inoise_spectrum",
                "noise v(hold) vvref dec 20 1 1g", "setplot previous",
                "wrdata model_vcm_noise.txt onoise_spectrum",
                ".endc", ".end"]
    return with_corner("\n".join(lines + control), env, temp), op_names, gain_names, cap_names


def unity_gain(frequency, gain):
    """Frequency of the last fall of |gain| through 1, interpolated on log scales."""
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise BenchError("open-loop gain never falls through 1")
    index = falls[-1]
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def dc_gain(gain):
    """DC gain of a dominant pole from one complex point below the crossover.

    At fast_hot the pole falls to a few hertz, so the lowest point of the
    sweep already lies on its slope. For A0 / (1 + j f / fp), A0 = |A|^2 / Re(A).
    """
    return float(abs(gain) ** 2 / gain.real)


def block_figures(folder, op_names, gain_names, cap_names):
    operating = values_file(folder / "model_op.txt", op_names)
    for index, level in enumerate(LEVELS):
        if abs(operating[f"shift{index}"] - level) > 0.01:
            raise BenchError(f"amplifier case {index}: vout {operating[f'shift{index}']:.4f} V from vcm, "
                             f"{level} V set")
    gain_table = table_file(folder / "model_gain.txt", ["frequency", *gain_names])
    frequency = gain_table["frequency"]
    gains = [gain_table[f"gain{index}_re"] + 1j * gain_table[f"gain{index}_im"]
             for index in range(len(LEVELS))]
    for index, gain in enumerate(gains):
        if not (gain[0].real > 0 and -45 < np.angle(gain[0], deg=True) < 5):
            raise BenchError(f"amplifier case {index}: gain {gain[0]:.4g} at {frequency[0]:g} Hz")
    caps = values_file(folder / "model_ac.txt", cap_names)
    amp_noise = table_file(folder / "model_amp_noise.txt", ["frequency", "inoise_spectrum"], frequency.size)
    vcm_noise = table_file(folder / "model_vcm_noise.txt", ["frequency", "onoise_spectrum"], frequency.size)
    for table in (amp_noise, vcm_noise):
        if not np.allclose(table["frequency"], frequency, rtol=1e-9):
            raise BenchError("noise and gain sweeps differ in frequency")
    return operating, frequency, gains, caps, amp_noise["inoise_spectrum"], vcm_noise["onoise_spectrum"]


# ----------------------------------------------------------------------------
# Reset switch transient
# ----------------------------------------------------------------------------
def reset_charges(folder):
    """(charge opening to smpr, charge smpr to smps) into sum, in coulombs."""
    opening = values_file(folder / "model_reset_values.txt", ["opening"])["opening"]
    table = table_file(folder / "model_reset.txt", ["time", "sum_current"])
    time, current = table["time"], table["sum_current"]
    strobe = opening + 7 * model.SLOT
    signal = strobe + model.SAMPLE_INTERVAL
    if time[0] > opening or time[-1] < signal:
        raise BenchError(f"reset transient ends at {time[-1]:.4g} s, before smps")
    return _charge(time, current, time[0], strobe), _charge(time, current, strobe, signal)


def _charge(time, current, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


# ----------------------------------------------------------------------------
# Parameters at one temperature
# ----------------------------------------------------------------------------
def block_parameters(env, folder, temp, core):
    blocks, op_names, gain_names, cap_names = blocks_text(env, temp, core["reference_volts"])
    tag = f"t{temp:+.0f}".replace("+", "p").replace("-", "m")
    work = folder / tag
    work.mkdir(exist_ok=True)
    seconds = run_ngspice(work, "model_blocks", blocks)
    seconds += run_ngspice(work, "model_reset",
                           with_corner((ROOT / "benches" / "model_reset.sp").read_text(), env, temp))
    operating, frequency, gains, caps, amp_noise, vcm_noise = block_figures(work, op_names, gain_names,
                                                                            cap_names)
    injection, late = reset_charges(work)

    ranges = range(len(model.NOMINAL_CF))
    switch_leak = tuple(operating[f"switch{index}_leak"] for index in range(len(LEVELS)))
    gain_at_level = tuple(dc_gain(gain[0]) for gain in gains)
    parameters = model.BlockParameters(
        temp=float(temp),
        reference_volts=core["reference_volts"],
        sum_wire=core["sum_wire"],
        hold_wire=core["hold_wire"],
        levels=LEVELS,
        open_loop_gain=gain_at_level,
        unity_gain_hz=unity_gain(frequency, gains[0]),
        amp_input=caps["amp_input"],
        amp_coupling=caps["amp_coupling"],
        bank_cf=tuple(tuple(caps[f"bank{group}_{index}_cf"] for index in range(len(LEVELS)))
                      for group in ranges),
        bank_sum=tuple(caps[f"bank{group}_sum"] for group in ranges),
        bank_leak=tuple(tuple(operating[f"bank{group}_{index}_leak"] for index in range(len(LEVELS)))
                        for group in ranges),
        switch_coupling=tuple(caps[f"switch{index}_cf"] for index in range(len(LEVELS))),
        switch_sum=caps["switch_sum"],
        switch_leak=switch_leak,
        switch_injection=injection,
        switch_tail=late - switch_leak[0] * model.SAMPLE_INTERVAL,
        hold_cap=caps["hold_cap"],
        hold_leak=operating["hold_leak"],
        noise_frequency=tuple(frequency),
        amp_noise=tuple(amp_noise),
        vcm_noise=tuple(vcm_noise),
        gain_real=tuple(gains[0].real),
        gain_imag=tuple(gains[0].imag),
    )
    plausible(parameters)
    return parameters, seconds


def plausible(block):
    """Refuse figures that point to a sign slip or a wrong connection."""
    for group, nominal in enumerate(model.NOMINAL_CF):
        for value in block.bank_cf[group]:
            if not 0.8 * nominal < value < 1.25 * nominal:
                raise BenchError(f"range {group}: feedback capacitance {value:.4g} F, {nominal:.4g} F nominal")
        plate = block.bank_sum[group] - block.bank_cf[group][0]
        if not 0 < plate < 1e-12:
            raise BenchError(f"range {group}: plate capacitance on sum {plate:.4g} F")
    if not 0 < block.amp_input < 5e-12:
        raise BenchError(f"amplifier input capacitance {block.amp_input:.4g} F")
    if not 0 < block.switch_sum < 1e-12:
        raise BenchError(f"reset switch capacitance on sum {block.switch_sum:.4g} F")
    if not 1e-12 < block.hold_cap < 10e-12:
        raise BenchError(f"hold capacitance {block.hold_cap:.4g} F")
    if min(block.open_loop_gain) < 100:
        raise BenchError(f"open-loop gain {min(block.open_loop_gain):.4g}")


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def core_reading(data, read, level, range_code):
    """(reading, vref at the smps fall) of conversion read, which must run on range_code."""
    time = vector(data, "time")
    smpr, smps = vector(data, "smpr"), vector(data, "smps")
    values = readings(time, vector(data, "vout"), smpr, smps, level)
    if len(values) <= read:
        raise BenchError(f"model_core: {len(values)} conversions, {read + 1} expected")
    signal_edge = strobe_pairs(time, smpr, smps, level)[read][1]
    code = range_at(time, vector(data, "range0"), vector(data, "range1"), level, signal_edge)
    if code != range_code:
        raise BenchError(f"model_core: conversion {read} ran on range {code}, {range_code} expected")
    reference_volts = float(sample(time, vector(data, "vref"), signal_edge)[0])
    if not 0 < reference_volts < 5:
        raise BenchError(f"model_core: vref {reference_volts:.4g} V at smps")
    return values[read], reference_volts


def transistor_reading(env, folder):
    text = resolve_root(ROOT / "benches" / "model_core.sp")
    seconds = run_ngspice(folder, "model_core", with_corner(text, env))
    sensor = values_file(folder / "model_core_values.txt",
                         ["read_mid_conversion", "read_fine_conversion", "cref_farad", "delta_mid_farad",
                          "delta_fine_farad", "stray_farad"])
    data = read_raw(folder / "model_core.raw")
    cases = {}
    for name, code in (("mid", MID_RANGE), ("fine", FINE_RANGE)):
        read = sensor[f"read_{name}_conversion"]
        if read < 0 or read != round(read):
            raise BenchError(f"model_core: conversion {read:g} cannot be read")
        measured, reference_volts = core_reading(data, int(read), logic_level(), code)
        cases[name] = {"reading": measured, "read": int(read), "range": code,
                       "cx": sensor["cref_farad"] + sensor[f"delta_{name}_farad"],
                       "reference_volts": reference_volts}
    return {
        "cases": cases,
        "reference_volts": cases["mid"]["reference_volts"],
        "sum_wire": wire_load(text, "havcap_core", "sum"),
        "hold_wire": wire_load(text, "havcap_core", "vcm_hold"),
        "cref": sensor["cref_farad"],
        "stray": sensor["stray_farad"],
        "seconds": seconds,
    }


def transistor_droop(env, folder):
    """The leak bench's deck at LEAK_TEMP: (signed vout change, sensor, CPU seconds)."""
    work = folder / "leak"
    work.mkdir(exist_ok=True)
    text = with_corner(resolve_root(ROOT / "benches" / "leak.sp"), env, LEAK_TEMP)
    seconds = run_ngspice(work, "leak", text)
    sensor = values_file(work / "leak_values.txt", ["cx_farad", "cref_farad", "stray_farad"])
    data = read_raw(work / "leak.raw")
    change = leak_change(vector(data, "time"), vector(data, "cx_plate"), vector(data, "vout"))
    return change, sensor, seconds


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def temp_name(temp):
    return f"m{-temp:.0f}" if temp < 0 else f"{temp:.0f}"


def print_parameters(block):
    print(f"a0_db = {20 * math.log10(block.open_loop_gain[0]):.3f}")
    print(f"a0_low_db = {20 * math.log10(min(block.open_loop_gain)):.3f}")
    print(f"ugf_mhz = {block.unity_gain_hz / 1e6:.4f}")
    print(f"cu_ff = {model.unit_capacitance(block) * 1e15:.4f}")
    for group in range(len(model.NOMINAL_CF)):
        cf = model.feedback_row(block, group)
        plate = block.bank_sum[group] - block.bank_cf[group][0]
        print(f"cf{group}_ff = {cf[0] * 1e15:.4f}")
        print(f"cf{group}_swing_ppm = {(cf[-1] / cf[0] - 1) * 1e6:.2f}")
        print(f"plate{group}_ff = {plate * 1e15:.4f}")
        print(f"leak{group}_pa = {model.leak_row(block, group)[0] * 1e12:.4f}")
    print(f"amp_input_ff = {block.amp_input * 1e15:.4f}")
    print(f"amp_coupling_ff = {block.amp_coupling * 1e15:.5f}")
    print(f"switch_coupling_ff = {block.switch_coupling[0] * 1e15:.5f}")
    print(f"switch_sum_ff = {block.switch_sum * 1e15:.4f}")
    print(f"switch_leak_pa = {block.switch_leak[0] * 1e12:.4f}")
    print(f"injection_fc = {block.switch_injection * 1e15:.4f}")
    print(f"tail_fc = {block.switch_tail * 1e15:.6f}")
    print(f"hold_ff = {model.hold_capacitance(block) * 1e15:.3f}")
    print(f"hold_leak_pa = {block.hold_leak * 1e12:.4f}")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    check_ports(Path(env["SIGNOFF_NETLIST"]).read_text())
    corner_temp = float(env["SIGNOFF_TEMP"])
    temperatures = tuple(sorted(set(TEMPERATURES) | {corner_temp}))

    # transistor runs
    core = transistor_reading(env, folder)
    change, leak_sensor, leak_seconds = transistor_droop(env, folder)

    # block parameters
    blocks = []
    block_seconds = 0.0
    for temp in temperatures:
        parameters, seconds = block_parameters(env, folder, temp, core)
        blocks.append(parameters)
        block_seconds += seconds
    params = model.CornerParameters(env["SIGNOFF_CORNER"], corner_temp, tuple(blocks))
    params.save(folder / "model_parameters.json")

    # model
    terms = {name: model.reading_terms(case["cx"], case["range"], params, corner_temp, core["cref"], core["stray"])
             for name, case in core["cases"].items()}
    model_change = model.droop(LEAK_RANGE, params, LEAK_TEMP, LEAK_START, LEAK_END, leak_sensor["cx_farad"],
                               leak_sensor["cref_farad"], leak_sensor["stray_farad"])

    print(f"vref_v = {core['reference_volts']:.6f}")
    print(f"sum_wire_ff = {core['sum_wire'] * 1e15:.3f}")
    print(f"hold_wire_ff = {core['hold_wire'] * 1e15:.3f}")
    print_parameters(params.at(corner_temp))
    for temp in temperatures:
        _, cx_rms = model.noise(params, temp, 0)
        print(f"noise_{temp_name(temp)}_ff = {cx_rms * 1e15:.5f}")
        print(f"leak1_{temp_name(temp)}_pa = {model.leak_row(params.at(temp), 1)[0] * 1e12:.4f}")
        print(f"hold_leak_{temp_name(temp)}_pa = {params.at(temp).hold_leak * 1e12:.4f}")
    for name, case in core["cases"].items():
        term = terms[name]
        print(f"{name}_conversion = {case['read']}")
        print(f"{name}_ideal_v = {term['ideal']:.6f}")
        print(f"{name}_gain_term_mv = {term['gain'] * 1e3:.5f}")
        print(f"{name}_settling_term_mv = {term['settling'] * 1e3:.5f}")
        print(f"{name}_late_charge_term_mv = {term['late_charge'] * 1e3:.5f}")
        print(f"{name}_model_v = {term['reading']:.6f}")
        print(f"{name}_transistor_v = {case['reading']:.6f}")
    worst, each = model.model_inl_pct(params, corner_temp)
    for group, value in enumerate(each):
        print(f"inl{group}_pct = {value:.6f}")
    print(f"block_cpu_s = {block_seconds:.1f}")
    print(f"core_cpu_s = {core['seconds']:.1f}")
    print(f"leak_cpu_s = {leak_seconds:.1f}")
    for name, figure in (("mid", "agree_pct"), ("fine", "agree_fine_pct")):
        error = terms[name]["reading"] - core["cases"][name]["reading"]
        print(f"{figure} = {abs(error) / model.FULL_SCALE_VOLTS * 100:.5f}")
    print(f"inl_pct = {worst:.6f}")

    # Signed changes are compared, so a model whose droop has the wrong sign
    # cannot pass on its size alone.
    print(f"droop_model_mv = {abs(model_change) * 1e3:.4f}")
    print(f"droop_transistor_mv = {abs(change) * 1e3:.4f}")
    print(f"droop_diff_mv = {abs(model_change - change) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        raise SystemExit(f"model: {error}")
