# ============================================================================
# test_model.py   Readout model and its bench's parsing
# ============================================================================
import json
import math
import re
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from havcap import model, model_bench, post

LEVELS = (0.0, 0.3, 0.6, 0.9, 1.2)
FREQUENCY = tuple(10 ** np.linspace(0, 9, 181))


def one_pole(gain, unity_hz):
    """Open-loop gain with its pole at unity_hz / gain, over FREQUENCY."""
    response = gain / (1 + 1j * np.asarray(FREQUENCY) * gain / unity_hz)
    return tuple(response.real), tuple(response.imag)


def block(temp=27.0, gain=math.inf, unity_hz=math.inf, cf=(0.25e-12, 1e-12, 4e-12), slope=(0, 0, 0),
          leak=0.0, tail=0.0, amp_noise=0.0, vref=1.2, hold_leak=0.0):
    """Parameters of an ideal integrator unless told otherwise; slope is Cf's relative change per volt."""
    real, imag = one_pole(1e5, 20e6)
    return model.BlockParameters(
        temp=temp,
        reference_volts=vref,
        sum_wire=60e-15,
        hold_wire=20e-15,
        levels=LEVELS,
        open_loop_gain=(gain,) * len(LEVELS),
        unity_gain_hz=unity_hz,
        amp_input=0.1e-12,
        amp_coupling=0.0,
        bank_cf=tuple(tuple(value * (1 + rate * level) for level in LEVELS) for value, rate in zip(cf, slope)),
        bank_sum=tuple(value + 0.2e-12 for value in cf),
        bank_leak=((leak,) * len(LEVELS),) * 3,
        switch_coupling=(0.0,) * len(LEVELS),
        switch_sum=0.1e-12,
        switch_leak=(0.0,) * len(LEVELS),
        switch_injection=-3e-15,
        switch_tail=tail,
        hold_cap=4.88e-12,
        hold_leak=hold_leak,
        noise_frequency=FREQUENCY,
        amp_noise=(amp_noise,) * len(FREQUENCY),
        vcm_noise=(0.0,) * len(FREQUENCY),
        gain_real=real,
        gain_imag=imag,
    )


def corner(*blocks):
    return model.CornerParameters("test", 27.0, tuple(blocks))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_infinite_gain_gives_ideal_reading():
    params = corner(block())
    for range_index, cf in enumerate((0.25e-12, 1e-12, 4e-12)):
        cx = model.REFERENCE_CX + 0.4 * model.full_scale_span(range_index, 1.2)
        assert model.reading(cx, range_index, params, 27) == pytest.approx(1.2 * (cx - model.REFERENCE_CX) / cf,
                                                                          rel=1e-9)


def test_reading_falls_below_zero_for_cx_under_cref():
    params = corner(block())
    assert model.reading(model.REFERENCE_CX - 0.1e-12, 1, params, 27) == pytest.approx(-0.12, rel=1e-9)


def test_gain_error_follows_loop_gain():
    cx = model.REFERENCE_CX + 0.5e-12
    ideal = 1.2 * 0.5e-12 / 1e-12
    low = corner(block(gain=1e3))
    high = corner(block(gain=2e3))
    error_low = 1 - model.reading(cx, 1, low, 27) / ideal
    error_high = 1 - model.reading(cx, 1, high, 27) / ideal
    beta = model.feedback_factor(low.at(27), 1, cx)
    assert error_low == pytest.approx(1 / (1 + 1e3 * beta), rel=1e-6)
    assert error_low / error_high == pytest.approx(2.0, rel=0.02)


def test_settling_error_is_first_order():
    cx = model.REFERENCE_CX + 0.1e-12
    params = corner(block(unity_hz=1e6))
    beta = model.feedback_factor(params.at(27), 0, cx)
    expected = 1.2 * 0.1e-12 / 0.25e-12 * (1 - math.exp(-2 * math.pi * 1e6 * beta * model.STEP_TO_SIGNAL))
    assert model.reading(cx, 0, params, 27) == pytest.approx(expected, rel=1e-9)


def test_timing_follows_the_sequencer():
    # A strobe high in slot N falls on the edge into slot N + 1; the step is
    # exc_b's rise.
    text = (Path(__file__).resolve().parent.parent / "rtl" / "havcap_seq.sv").read_text()

    def first_slot(name, relation):
        found = re.search(rf"\b{name}\s*<=\s*\(slot_next {relation} 5'd(\d+)\)", text)
        assert found, f"{name} not found in havcap_seq"
        return int(found.group(1))

    step = first_slot("exc_b", ">=")
    assert model.RESET_TO_STEP == pytest.approx((step - first_slot("smpr", "==") - 1) * model.SLOT)
    assert model.STEP_TO_SIGNAL == pytest.approx((first_slot("smps", "==") + 1 - step) * model.SLOT)


def test_charge_into_sum_lowers_the_reading():
    cx = model.REFERENCE_CX + 0.5e-12
    params = corner(block(leak=100e-12, tail=1e-15))
    late = 1e-15 + 100e-12 * model.SAMPLE_INTERVAL
    assert model.reading(cx, 1, params, 27) == pytest.approx(0.6 - late / 1e-12, rel=1e-9)


def test_reading_terms_add_up_to_the_parts_moved():
    cx = model.REFERENCE_CX + 0.5e-12
    params = corner(block(gain=1e4, leak=50e-12))
    terms = model.reading_terms(cx, 1, params, 27)
    assert terms["gain"] < 0 and terms["late_charge"] < 0 and terms["settling"] == 0
    assert terms["late_charge"] == pytest.approx(-50e-12 * model.SAMPLE_INTERVAL / 1e-12, rel=0.01)


def test_reading_follows_the_reference_voltage():
    cx = model.REFERENCE_CX + 0.2e-12
    high = model.reading(cx, 0, corner(block(vref=1.2)), 27)
    low = model.reading(cx, 0, corner(block(vref=1.0)), 27)
    assert high == pytest.approx(1.2 * 0.2e-12 / 0.25e-12, rel=1e-9)
    assert low == pytest.approx(1.0 * 0.2e-12 / 0.25e-12, rel=1e-9)


# ----------------------------------------------------------------------------
# Droop
# ----------------------------------------------------------------------------
def test_droop_from_leakage_into_sum():
    # 100 pA into sum for 36 us on 1 pF pulls vout down by 3.6 mV.
    params = corner(block(leak=100e-12))
    change = model.droop(1, params, 27, 4e-6, 40e-6)
    assert change == pytest.approx(-3.6e-3, rel=1e-6)


def test_droop_from_the_held_input():
    # 1 pA out of 5 pF (4.88 pF cell, 20 fF wire, 0.1 pF amplifier input)
    # for 36 us lowers the held input by 7.2 uV, which vout takes with the
    # noise gain Ctot / Cf = 14.46 pF / 1 pF.
    params = corner(block(hold_leak=-1e-12))
    change = model.droop(1, params, 27, 4e-6, 40e-6)
    assert change == pytest.approx(-7.2e-6 * 14.46, rel=1e-6)


def test_droop_is_zero_without_leakage():
    assert model.droop(1, corner(block(gain=1e5)), 27, 4e-6, 40e-6) == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def test_constant_capacitance_has_no_inl():
    worst, each = model.model_inl_pct(corner(block()), 27)
    assert worst < 1e-6 and len(each) == 3


def test_voltage_coefficient_gives_known_inl():
    # Cf = C0 (1 + k v) gives D = x - k x^2 / 2 for small k, whose largest
    # departure from the end-point line over x from 0 to X is k X^2 / 8.
    rate = 0.01
    params = corner(block(slope=(0, rate, 0)))
    assert model.range_inl_pct(1, params, 27) == pytest.approx(rate * 1.0 / 8 * 100, rel=0.03)


@pytest.mark.parametrize("slope, worst_range", [((0.01, 0, 0.002), 0), ((0.002, 0, 0.01), 2)])
def test_worst_range_is_picked_in_either_order(slope, worst_range):
    params = corner(block(slope=slope))
    worst, each = model.model_inl_pct(params, 27)
    assert worst == each[worst_range] and worst > 2 * min(each[0], each[2])


# ----------------------------------------------------------------------------
# Noise and temperature
# ----------------------------------------------------------------------------
def test_white_noise_through_one_pole_loop():
    # Two samples far apart take the closed-loop noise twice:
    # e^2 / beta^2 * (pi / 2) f_c each, with f_c = beta * UGF.
    density = 10e-9
    params = corner(block(amp_noise=density))
    beta = model.feedback_factor(params.at(27), 0, model.REFERENCE_CX)
    rms, _ = model.noise(params, 27, 0)
    expected = density / beta * math.sqrt(math.pi * beta * 20e6)
    assert rms == pytest.approx(expected, rel=0.02)


def test_temperature_blend_and_limits():
    params = corner(block(temp=-40.0, gain=1e5, leak=0.0), block(temp=125.0, gain=1e5, leak=66e-12))
    assert params.at(42.5).bank_leak[1][0] == pytest.approx(33e-12)
    assert params.at(125.0).bank_leak[1][0] == 66e-12
    with pytest.raises(model.ModelError):
        params.at(150.0)


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------
def test_nan_or_short_parameters_fail():
    good = block()
    with pytest.raises(model.ModelError):
        replace(good, switch_sum=math.nan)
    with pytest.raises(model.ModelError):
        replace(good, switch_leak=(0.0,) * 3)
    with pytest.raises(model.ModelError):
        replace(good, levels=(0.0, 0.3, 0.6))
    with pytest.raises(model.ModelError):
        replace(good, reference_volts=math.nan)
    with pytest.raises(model.ModelError):
        replace(good, reference_volts=0.0)
    with pytest.raises(model.ModelError):
        replace(good, sum_wire=-60e-15)
    with pytest.raises(model.ModelError):
        replace(good, hold_cap=0.0)


def test_saved_parameters_round_trip(tmp_path):
    params = corner(block(gain=1e5, unity_hz=20e6))
    path = tmp_path / "parameters.json"
    params.save(path)
    again = model.load_parameters(path)
    cx = model.REFERENCE_CX + 0.3e-12
    assert model.reading(cx, 1, again, 27) == model.reading(cx, 1, params, 27)


def test_missing_or_garbled_parameters_fail(tmp_path):
    record = {"corner": "tt", "corner_temp": 27.0, "blocks": [asdict(block())]}
    del record["blocks"][0]["bank_cf"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(record))
    with pytest.raises(model.ModelError, match="bank_cf"):
        model.load_parameters(missing)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "blocks": [{"temp": 27,')
    with pytest.raises(model.ModelError):
        model.load_parameters(garbled)


# ----------------------------------------------------------------------------
# Bench parsing
# ----------------------------------------------------------------------------
def test_values_file_missing_or_garbled(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.values_file(tmp_path / "absent.txt", ["a"])
    short = tmp_path / "short.txt"
    short.write_text("a = 1.0\n")
    with pytest.raises(model_bench.BenchError, match="lacks b"):
        model_bench.values_file(short, ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("a = 1.0,0.0\n")
    with pytest.raises(ValueError):
        model_bench.values_file(garbled, ["a"])
    infinite = tmp_path / "infinite.txt"
    infinite.write_text("a = nan\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.values_file(infinite, ["a"])


def test_reset_charges_from_known_current(tmp_path):
    # 1 uA for 10 ns at the opening, then 2 pA from smpr onwards
    opening = 200e-9
    strobe = opening + 7 * model.SLOT
    time = np.concatenate(([0, opening, opening + 1e-12, opening + 10e-9, opening + 10e-9 + 1e-12],
                           np.linspace(strobe - 1e-9, strobe + 1e-9, 3), [strobe + 6e-6]))
    current = np.where((time > opening) & (time <= opening + 10e-9), 1e-6, 0.0)
    current[time >= strobe - 1e-9] = 2e-12
    rows = "\n".join(f"{t:.15e} {i:.15e}" for t, i in zip(time, current))
    (tmp_path / "model_reset.txt").write_text("time sum_current\n" + rows + "\n")
    (tmp_path / "model_reset_values.txt").write_text(f"opening = {opening}\n")
    injection, late = model_bench.reset_charges(tmp_path)
    assert injection == pytest.approx(10e-15, rel=1e-3)
    assert late == pytest.approx(2e-12 * model.SAMPLE_INTERVAL, rel=1e-6)


def test_reset_charges_refuse_a_short_record(tmp_path):
    (tmp_path / "model_reset.txt").write_text("time sum_current\n0 0\n1e-6 0\n")
    (tmp_path / "model_reset_values.txt").write_text("opening = 2e-7\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.reset_charges(tmp_path)


def test_unity_gain_of_one_pole():
    real, imag = one_pole(1e5, 20e6)
    gain = np.array(real) + 1j * np.array(imag)
    assert model_bench.unity_gain(np.array(FREQUENCY), gain) == pytest.approx(20e6, rel=0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.unity_gain(np.array(FREQUENCY), gain / 1e6)


@pytest.mark.parametrize("pole_hz", [0.3, 4.0])
def test_dc_gain_from_a_point_on_the_pole_slope(pole_hz):
    point = 1e5 / (1 + 1j * 1.0 / pole_hz)
    assert model_bench.dc_gain(point) == pytest.approx(1e5, rel=1e-9)


CORE_NETLIST = """* top
.subckt havcap_core avdd avss sum vout
+ vcm_hold
xota     vcm_hold sum vout avdd avss ota ; sum in the amplifier
xwire_sum     sum     avss cparasitic c=60f
xwire_vout    vout    avss cparasitic c=80f
xwire_hold    vcm_hold
+ avss cparasitic c=20f
.ends havcap_core
.subckt other sum
xwire_sum sum 0 cparasitic c=1p
.ends other
"""


def test_wire_load_is_read_from_the_core():
    assert model_bench.wire_load(CORE_NETLIST, "havcap_core", "sum") == pytest.approx(60e-15)
    assert model_bench.wire_load(CORE_NETLIST, "havcap_core", "vcm_hold") == pytest.approx(20e-15)
    doubled = CORE_NETLIST.replace("xwire_vout", "cextra sum avss 15f\nxwire_vout")
    assert model_bench.wire_load(doubled, "havcap_core", "sum") == pytest.approx(75e-15)


def test_wire_load_missing_or_garbled_fails():
    with pytest.raises(model_bench.BenchError, match="no wire load"):
        model_bench.wire_load(CORE_NETLIST.replace("xwire_sum     sum", "xwire_sum     summ"), "havcap_core", "sum")
    with pytest.raises(model_bench.BenchError, match="unreadable"):
        model_bench.wire_load(CORE_NETLIST.replace("c=60f", "c=6Of"), "havcap_core", "sum")
    with pytest.raises(model_bench.BenchError, match="no subcircuit"):
        model_bench.wire_load(CORE_NETLIST, "havcap_top", "sum")


def test_core_deck_reaches_the_wire_loads():
    text = model_bench.resolve_root(model_bench.ROOT / "benches" / "model_core.sp")
    assert model_bench.wire_load(text, "havcap_core", "sum") > 0
    assert model_bench.wire_load(text, "havcap_core", "vcm_hold") > 0


@pytest.mark.parametrize("text, value", [("60f", 60e-15), ("1.5p", 1.5e-12), ("2meg", 2e6), ("1e-12", 1e-12),
                                         ("60fF", 60e-15), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def core_record(range0=0.0):
    """Two conversions: strobes fall at 1 and 3 us, then 5 and 7 us; vout = 1.5 V + (t / 10 us)^2."""
    time = np.linspace(0, 10e-6, 10001)
    micro = time * 1e6
    smpr = np.where(((micro > 0.5) & (micro < 1)) | ((micro > 4.5) & (micro < 5)), 1.2, 0.0)
    smps = np.where(((micro > 2.5) & (micro < 3)) | ((micro > 6.5) & (micro < 7)), 1.2, 0.0)
    return {"time": time, "v(vout)": 1.5 + (micro / 10) ** 2, "v(vref)": 1.2 - 1e-3 * micro,
            "v(smpr)": smpr, "v(smps)": smps, "v(range0)": np.full_like(time, range0),
            "v(range1)": np.zeros_like(time)}


def test_core_reading_of_a_known_record():
    first, vref_first = model_bench.core_reading(core_record(), 0, 0.6, 0)
    second, vref_second = model_bench.core_reading(core_record(), 1, 0.6, 0)
    assert first == pytest.approx(0.09 - 0.01, abs=1e-4)
    assert second == pytest.approx(0.49 - 0.25, abs=1e-4)
    assert vref_first == pytest.approx(1.197, abs=1e-5)
    assert vref_second == pytest.approx(1.193, abs=1e-5)


def test_core_reading_refuses_a_short_or_wrong_record():
    with pytest.raises(model_bench.BenchError, match="2 conversions"):
        model_bench.core_reading(core_record(), 2, 0.6, 0)
    with pytest.raises(model_bench.BenchError, match="range 1, 0 expected"):
        model_bench.core_reading(core_record(range0=1.2), 1, 0.6, 0)
    record = core_record()
    del record["v(vref)"]
    with pytest.raises(Exception, match="vref"):
        model_bench.core_reading(record, 1, 0.6, 0)


def leak_record(slope, step=10e-6, end=60e-6):
    """Cx plate falls at step; vout then moves at slope V/s."""
    time = np.linspace(0, end, 6001)
    plate = np.where(time < step, 1.2, 0.0)
    vout = 1.5 + slope * np.clip(time - step, 0, None)
    return time, plate, vout


@pytest.mark.parametrize("slope", [-2.5, 2.5])
def test_leak_change_keeps_its_sign(slope):
    assert post.leak_change(*leak_record(slope)) == pytest.approx(slope * 36e-6, rel=1e-6)


def test_leak_change_needs_a_step_and_40_us():
    time, plate, vout = leak_record(-2.5)
    with pytest.raises(SystemExit):
        post.leak_change(time, np.full_like(time, 1.2), vout)
    with pytest.raises(SystemExit):
        post.leak_change(*leak_record(-2.5, end=45e-6))


def test_ports_are_checked():
    netlist = "\n".join(f".subckt {cell} {ports}\n.ends" for cell, ports in model_bench.PORTS.items())
    model_bench.check_ports(netlist)
    swapped = netlist.replace(".subckt cf_bank sum out", ".subckt cf_bank out sum")
    with pytest.raises(model_bench.BenchError, match="cf_bank"):
        model_bench.check_ports(swapped)
    with pytest.raises(model_bench.BenchError, match="tg_rst"):
        model_bench.check_ports(netlist.replace(".subckt tg_rst", ".subckt tg_rst_old"))


def test_continuation_lines_are_joined():
    ports = model_bench.subcircuit_ports(".subckt top a b\n+ c d params: w=1\n.ends\n")
    assert ports == {"top": "a b c d"}


@pytest.mark.parametrize("line", ["Error: no such vector gain0", "doAnalyses: TRAN:  Timestep too small",
                                  "Instance: alogic   Message: d_cosim failed to load simulation binary"])
def test_ngspice_failures_are_seen(line):
    assert model_bench.FAILURE.search(line)


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "No. of Data Rows : 181",
                                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"])
def test_ngspice_progress_is_not_a_failure(line):
    assert not model_bench.FAILURE.search(line)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def test_plots_are_written(tmp_path):
    from havcap import model_plots
    params = model.CornerParameters("tt", 27.0, tuple(block(temp=temp, gain=1e5, unity_hz=20e6)
                                                      for temp in (-40.0, 27.0, 125.0)))
    params.save(tmp_path / "tt.json")
    model_plots.main(["model_plots", str(tmp_path / "plots"), str(tmp_path / "tt.json")])
    names = sorted(path.name for path in (tmp_path / "plots").iterdir())
    assert names == ["model_error_tt.png", "model_transfer_range0.png", "model_transfer_range1.png",
                     "model_transfer_range2.png"]


def test_plots_need_every_temperature(tmp_path):
    from havcap import model_plots
    corner(block()).save(tmp_path / "tt.json")
    with pytest.raises(SystemExit):
        model_plots.main(["model_plots", str(tmp_path / "plots"), str(tmp_path / "tt.json")])
