# ============================================================================
# test_measure.py   Tests of settling, linearity, noise and start-up figures
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from havcap import measure, post


def first_order_step(tau, t_step=1e-6, final=0.9, drift=0.0, stop=20e-6):
    time = np.linspace(0, t_step + stop, 200001)
    rising = np.where(time > t_step, final * (1 - np.exp(-(time - t_step) / tau)), 0.0)
    return time, rising + drift * time


def test_settle_time_of_first_order_step():
    # 0.9 V settles to 1 mV after tau ln(900).
    tau = 0.4e-6
    time, vout = first_order_step(tau)
    value = measure.settle_time(time, vout, 1e-6)
    assert value == pytest.approx(tau * np.log(900), rel=0.01)


def test_settle_time_tracks_tau_factor_of_two():
    time, slow = first_order_step(0.8e-6)
    time, fast = first_order_step(0.4e-6)
    assert measure.settle_time(time, slow, 1e-6) == pytest.approx(
        2 * measure.settle_time(time, fast, 1e-6), rel=0.02)


def test_settle_time_ignores_linear_droop():
    tau = 0.4e-6
    time, vout = first_order_step(tau, drift=-200.0)
    assert measure.settle_time(time, vout, 1e-6) == pytest.approx(tau * np.log(900), rel=0.03)


def test_settle_time_needs_the_whole_window():
    time, vout = first_order_step(0.4e-6, stop=10e-6)
    with pytest.raises(ValueError):
        measure.settle_time(time, vout, 1e-6)


def test_change_pct_is_a_magnitude_both_ways():
    assert measure.change_pct(0.9, 0.9045) == pytest.approx(0.5)
    assert measure.change_pct(0.9, 0.8955) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure.change_pct(0.0, 0.1)


def test_endpoint_inl_both_signs():
    line = np.linspace(0, 1, 9)
    bowed = line + 0.002 * np.sin(np.pi * line)
    assert measure.endpoint_inl_pct(bowed) == pytest.approx(0.2)
    assert measure.endpoint_inl_pct(line - 0.002 * np.sin(np.pi * line)) == pytest.approx(0.2)
    # A gain or offset error alone is no INL.
    assert measure.endpoint_inl_pct(1.01 * line + 0.02) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.endpoint_inl_pct([0.0, 1.0])


def test_two_sample_noise_of_white_density():
    # White density e over a bandwidth far above 1/T: the difference of two
    # samples has twice the power, 2 e^2 B.
    frequency = np.linspace(1, 1e9, 2000001)
    density = np.full_like(frequency, 10e-9)
    rms = measure.two_sample_noise(frequency, density, 4.6875e-6)
    assert rms == pytest.approx(np.sqrt(2 * (10e-9) ** 2 * 1e9), rel=0.01)


def test_two_sample_noise_rejects_flicker_far_below_one_over_t():
    frequency = np.logspace(0, 3, 3001)
    density = 1e-6 / np.sqrt(frequency)
    rms = measure.two_sample_noise(frequency, density, 4.6875e-6)
    direct = np.sqrt(np.trapezoid(density ** 2, frequency))
    assert rms < 0.01 * direct


def test_two_sample_noise_rejects_garbage():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(ValueError):
        measure.two_sample_noise(frequency[::-1], np.ones(100), 1e-6)
    density = np.ones(100)
    density[5] = np.nan
    with pytest.raises(ValueError):
        measure.two_sample_noise(frequency, density, 1e-6)


def test_readings_of_two_conversions():
    time = np.linspace(0, 20e-6, 20001)
    smpr = np.where((time % 10e-6 > 3e-6) & (time % 10e-6 < 3.3e-6), 1.2, 0.0)
    smps = np.where((time % 10e-6 > 8e-6) & (time % 10e-6 < 8.3e-6), 1.2, 0.0)
    vout = 1.5 + np.where(time % 10e-6 > 5e-6, np.where(time < 10e-6, 0.2, 0.7), 0.0)
    assert measure.readings(time, vout, smpr, smps, 0.6) == pytest.approx([0.2, 0.7], abs=1e-6)


def kicked_conversion(kick_after_smpr, kick_after_smps):
    """One conversion whose vout is kicked from 3 to 13 ns after each strobe's fall."""
    time = np.linspace(0, 10e-6, 100001)
    smpr = np.where((time > 3e-6) & (time < 3.3e-6), 1.2, 0.0)
    smps = np.where((time > 8e-6) & (time < 8.3e-6), 1.2, 0.0)
    vout = 1.5 + np.where(time > 5e-6, 0.2, 0.0)
    vout += np.where((time > 3.303e-6) & (time < 3.313e-6), kick_after_smpr, 0.0)
    vout += np.where((time > 8.303e-6) & (time < 8.313e-6), kick_after_smps, 0.0)
    return time, vout, smpr, smps


def test_late_readings_see_a_kick_after_the_strobe():
    time, vout, smpr, smps = kicked_conversion(0.001, 0.004)
    assert measure.readings(time, vout, smpr, smps, 0.6) == pytest.approx([0.2], abs=1e-6)
    assert measure.readings(time, vout, smpr, smps, 0.6, 2e-9) == pytest.approx([0.2], abs=1e-6)
    assert measure.readings(time, vout, smpr, smps, 0.6, 5e-9) == pytest.approx([0.203], abs=1e-6)
    assert measure.readings(time, vout, smpr, smps, 0.6, 20e-9) == pytest.approx([0.2], abs=1e-6)


def test_strobe_hold_takes_the_larger_move_both_ways():
    for first, second in ((0.001, -0.004), (-0.004, 0.001)):
        time, vout, smpr, smps = kicked_conversion(first, second)
        strobes = [3.3e-6, 8.3e-6]
        assert measure.strobe_hold(time, vout, strobes, (2e-9, 5e-9, 20e-9)) == pytest.approx(0.004, abs=1e-6)
        assert measure.strobe_hold(time, vout, strobes, (2e-9, 20e-9)) == pytest.approx(0.0, abs=1e-9)


def test_strobe_hold_refuses_missing_strobes_and_samples_outside():
    time, vout, smpr, smps = kicked_conversion(0.0, 0.0)
    with pytest.raises(ValueError):
        measure.strobe_hold(time, vout, [], (5e-9,))
    with pytest.raises(ValueError):
        measure.strobe_hold(time, vout, [3.3e-6], ())
    with pytest.raises(ValueError):
        measure.strobe_hold(time, vout, [10e-6], (5e-9,))


def pedestal_record(steps, period=10e-6, points=20001):
    """Reset from 9.5 us to 2 us of each period, vout stepping 50 ns after rst falls.

    The reset level is 1.5 V, the step follows the opening, and the signal
    adds 0.3 V from 5 us until the next reset.
    """
    time = np.linspace(0, period * len(steps), points * len(steps))
    phase = time % period
    rst = np.where((phase < 2e-6) | (phase > 9.5e-6), 1.2, 0.0)
    smpr = np.where((phase > 3e-6) & (phase < 4e-6), 1.2, 0.0)
    conversion = np.minimum((time // period).astype(int), len(steps) - 1)
    opened = (phase >= 2.05e-6) & (phase < 9.55e-6)
    vout = 1.5 + np.where(opened, np.asarray(steps)[conversion], 0.0)
    vout += np.where(opened & (phase >= 5e-6), 0.3, 0.0)
    return time, vout, rst, smpr


def test_reset_steps_of_unequal_steps():
    time, vout, rst, smpr = pedestal_record([0.05, -0.02])
    steps = measure.reset_steps(time, vout, rst, smpr, 0.6)
    assert steps == pytest.approx([0.05, -0.02], abs=1e-6)


def test_reset_steps_need_the_falling_edge():
    # Taken from the rising edge of rst, the integrated signal would count.
    time, vout, rst, smpr = pedestal_record([0.05, 0.05, 0.05])
    assert measure.reset_steps(time, vout, rst, smpr, 0.6) == pytest.approx([0.05] * 3, abs=1e-6)
    assert measure.reset_steps(time, vout, 1.2 - rst, smpr, 0.6) == pytest.approx([-0.3] * 2, abs=1e-6)


def test_reset_steps_refuse_unequal_records():
    time, vout, rst, smpr = pedestal_record([0.05])
    with pytest.raises(ValueError):
        measure.reset_steps(time, vout, rst[:-5], smpr, 0.6)


def test_settled_after_picks_the_slower_line():
    time = np.linspace(0, 50e-6, 50001)
    quick = 10e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 1e-6))
    slow = 10e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 3e-6))
    assert measure.settled_after(time, quick, 10e-6) == pytest.approx(1e-6 * np.log(20), rel=0.01)
    assert measure.settled_after(time, slow, 10e-6) == pytest.approx(3e-6 * np.log(20), rel=0.01)
    with pytest.raises(ValueError):
        measure.settled_after(time, np.zeros_like(time), 10e-6)


# ----------------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------------
TOY_GM = 1e-3


def toy_injections(frequency):
    """tv and ix of the toy loop (1 mS into 2 kohm || 1 pF, loaded by 5 kohm || 5 pF)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    driving = 1 / (1 / 2e3 + s * 1e-12)
    driven = 1 / (1 / 5e3 + s * 5e-12)
    tv = driving * (TOY_GM + 1 / driven)
    joined = 1 / (1 / driven + 1 / driving + TOY_GM)
    ix = 1 - joined / driven
    true_gain = TOY_GM / (1 / driving + 1 / driven)
    return tv, ix, true_gain


def test_tian_gain_of_toy_loop():
    frequency = np.logspace(3, 9, 61)
    tv, ix, true_gain = toy_injections(frequency)
    gain = measure.tian_loop_gain(tv, ix)
    assert abs(gain[0]) == pytest.approx(1.4286, rel=1e-4)
    assert np.allclose(gain, true_gain, rtol=1e-9)


def test_tian_gain_with_swapped_current_sign_misses():
    # The minus sign of the other source orientation reads 6.13 at 1 kHz.
    tv, ix, _ = toy_injections([1e3])
    ti = -ix / (1 - ix)
    swapped = (tv * ti - 1) / (tv + ti + 2)
    assert abs(swapped[0]) == pytest.approx(6.13, rel=1e-3)
    assert abs(measure.tian_loop_gain(tv, ix)[0]) != pytest.approx(abs(swapped[0]), rel=0.5)


def test_tian_gain_of_ngspice_toy_loop(tmp_path):
    deck = Path(__file__).parent / "cases" / "toy_loop.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = np.loadtxt(tmp_path / "toy_loop_ac.txt", skiprows=1)
    frequency = rows[:, 0]
    gain = measure.tian_loop_gain(rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4])
    _, _, true_gain = toy_injections(frequency)
    assert abs(gain[0]) == pytest.approx(1.4286, rel=1e-3)
    assert np.allclose(gain, true_gain, rtol=1e-3)


def test_tian_gain_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.tian_loop_gain([1.0, 2.0], [0.5])
    with pytest.raises(ValueError):
        measure.tian_loop_gain([1.0, np.nan], [0.5, 0.5])


def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * np.asarray(frequency, dtype=float)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    # 1000 / ((1 + jf/1k)(1 + jf/1M)): crossover near 786 kHz, margin 51.8 deg.
    frequency = np.logspace(1, 9, 801)
    crossover, margin = measure.phase_margin(frequency, two_pole_loop(frequency, 1e3, 1e3, 1e6))
    exact = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e6))
    assert abs(two_pole_loop([crossover], 1e3, 1e3, 1e6)[0]) == pytest.approx(1, rel=1e-3)
    assert crossover == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.05)
    assert margin == pytest.approx(51.8, abs=0.2)


def test_phase_margin_falls_with_a_lower_second_pole():
    frequency = np.logspace(1, 9, 801)
    _, wide = measure.phase_margin(frequency, two_pole_loop(frequency, 1e3, 1e3, 4e6))
    _, narrow = measure.phase_margin(frequency, two_pole_loop(frequency, 1e3, 1e3, 1e6))
    assert wide > narrow + 15


def test_phase_margin_refuses_inverted_or_short_loops():
    frequency = np.logspace(1, 9, 801)
    gain = two_pole_loop(frequency, 1e3, 1e3, 1e6)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, -gain)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, gain * 1e-4)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency[:5], gain[:5])
    with pytest.raises(ValueError):
        measure.phase_margin(frequency[::-1], gain)


def test_phase_margin_of_loop_turned_by_a_dominant_pole():
    # An integrating loop is near -90 deg at the first point and must be read.
    frequency = np.logspace(2, 9, 701)
    crossover, margin = measure.phase_margin(frequency, two_pole_loop(frequency, 1e6, 10, 1e8))
    assert crossover == pytest.approx(10e6, rel=0.02)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(0.1)), abs=0.3)


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------
SAMPLE_INTERVAL = 15 * 312.5e-9


def ripple_sweep(per_decade=100, low=1e3, high=1e6, extra=()):
    count = int(round(np.log10(high / low) * per_decade)) + 1
    return np.union1d(np.logspace(np.log10(low), np.log10(high), count), extra)


def bump(frequency, centre, height):
    return height / (1 + ((frequency - centre) / (0.05 * centre)) ** 2)


def test_worst_supply_gain_of_flat_gain():
    # Flat 0.3 peaks at 2 x 0.3 where sin(pi f T) = 1, whatever its sign.
    frequency = ripple_sweep()
    for gain in (0.3, -0.3, 0.3j):
        gain = np.full(frequency.size, gain)
        _, value = measure.worst_supply_gain(frequency, gain, SAMPLE_INTERVAL, 1e3, 1e6)
        assert value == pytest.approx(0.6, rel=1e-3)


def test_worst_supply_gain_is_weighted():
    # The larger raw gain at 10 kHz is mostly cancelled by the two samples.
    frequency = ripple_sweep(extra=[10e3, 300e3])
    gain = bump(frequency, 10e3, 1.0) + bump(frequency, 300e3, 0.5)
    at, value = measure.worst_supply_gain(frequency, gain, SAMPLE_INTERVAL, 1e3, 1e6)
    assert at == pytest.approx(300e3)
    assert value == pytest.approx(0.5 * 2 * abs(np.sin(np.pi * 300e3 * SAMPLE_INTERVAL)), rel=1e-3)


def test_worst_supply_gain_picks_the_larger_peak_both_ways():
    # Both peaks sit where the weight is within 1% of 2.
    frequency = ripple_sweep(extra=[100e3, 320e3])
    first = bump(frequency, 100e3, 0.4) + bump(frequency, 320e3, 0.3)
    second = bump(frequency, 100e3, 0.3) + bump(frequency, 320e3, 0.4)
    at, value = measure.worst_supply_gain(frequency, first, SAMPLE_INTERVAL, 1e3, 1e6)
    assert at == pytest.approx(100e3) and value == pytest.approx(0.8, rel=0.01)
    at, value = measure.worst_supply_gain(frequency, second, SAMPLE_INTERVAL, 1e3, 1e6)
    assert at == pytest.approx(320e3) and value == pytest.approx(0.8, rel=0.01)


def test_supply_gain_at_one_frequency():
    # A 1/f gain is a straight line on log scales, so 20 points a decade are exact.
    frequency = ripple_sweep(per_decade=20)
    weight = 2 * np.sin(np.pi * 22e3 * SAMPLE_INTERVAL)
    flat = measure.supply_gain_at(frequency, np.full(frequency.size, 0.3), SAMPLE_INTERVAL, 22e3)
    falling = measure.supply_gain_at(frequency, 1e3j / frequency, SAMPLE_INTERVAL, 22e3)
    assert flat == pytest.approx(0.3 * weight, rel=1e-9)
    assert falling == pytest.approx(1e3 / 22e3 * weight, rel=1e-9)


def test_supply_gain_refuses_short_or_garbled_sweeps():
    frequency = ripple_sweep()
    flat = np.full(frequency.size, 0.3)
    with pytest.raises(ValueError):
        measure.worst_supply_gain(frequency[10:], flat[10:], SAMPLE_INTERVAL, 1e3, 1e6)
    with pytest.raises(ValueError):
        measure.worst_supply_gain(frequency[:-10], flat[:-10], SAMPLE_INTERVAL, 1e3, 1e6)
    sparse = ripple_sweep(per_decade=10)
    with pytest.raises(ValueError):
        measure.worst_supply_gain(sparse, np.full(sparse.size, 0.3), SAMPLE_INTERVAL, 1e3, 1e6)
    broken = flat.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        measure.worst_supply_gain(frequency, broken, SAMPLE_INTERVAL, 1e3, 1e6)
    with pytest.raises(ValueError):
        measure.worst_supply_gain(frequency[::-1], flat, SAMPLE_INTERVAL, 1e3, 1e6)
    with pytest.raises(ValueError):
        measure.supply_gain_at(frequency, flat, SAMPLE_INTERVAL, 2e6)


def write_ripple_run(folder, gain=0.3, offset=-0.0004, unit=0.25e-12):
    (folder / "ripple_op.txt").write_text(f"op_vout_minus_vcm = {offset}\n")
    (folder / "ripple_unit.txt").write_text(f"cu_farad = {unit}\n")
    lines = [" frequency           gain_re             gain_im"]
    for value in ripple_sweep():
        lines.append(f" {value:.12e} {-gain:.12e} {0.0:.12e}")
    (folder / "ripple_ac.txt").write_text("\n".join(lines) + "\n")


def printed_figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_ripple_figures_in_ff_per_mv(tmp_path, capsys):
    # 0.6 V/V weighted, times 0.25 pF / 1.2 V, is 0.125 fF of Cx per mV of ripple.
    write_ripple_run(tmp_path)
    post.ripple_figures(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["supply_ff_per_mv"] == pytest.approx(0.125, rel=1e-3)
    # smpr falls on the edge into slot 11 and smps on the edge into slot 25.
    weight = 2 * np.sin(np.pi * 22e3 * 14 * 312.5e-9)
    assert figures["supply_22khz_ff_per_mv"] == pytest.approx(0.3 * weight * 0.25e-12 / 1.2 * 1e12, rel=1e-3)


def test_ripple_figures_fail_without_a_good_run(tmp_path):
    write_ripple_run(tmp_path, offset=0.2)
    with pytest.raises(SystemExit):
        post.ripple_figures(tmp_path)
    write_ripple_run(tmp_path, unit=4e-12)
    with pytest.raises(SystemExit):
        post.ripple_figures(tmp_path)
    write_ripple_run(tmp_path)
    with open(tmp_path / "ripple_ac.txt", "a") as table:
        table.write(" 1.1e6 nan-ish 0\n")
    with pytest.raises(ValueError):
        post.ripple_figures(tmp_path)
    (tmp_path / "ripple_ac.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.ripple_figures(tmp_path)


# ----------------------------------------------------------------------------
# Pedestal figures over the three ranges
# ----------------------------------------------------------------------------
def pedestal_run(tmp_path, ranges=(0, 0, 0, 1, 1, 2, 2), steps=None, readings=None):
    """A pedestal.raw with one conversion a period, smps high from 6 to 7 us."""
    from test_raw import write_binary
    count = len(ranges)
    steps = steps if steps is not None else [0.01] * count
    readings = readings if readings is not None else [0.0] * count
    time, vout, rst, smpr = pedestal_record(steps, points=4001)
    period = 10e-6
    phase = time % period
    conversion = np.minimum((time // period).astype(int), count - 1)
    smps = np.where((phase > 6e-6) & (phase < 7e-6), 1.2, 0.0)
    vout = vout - np.where((phase >= 5e-6) & (phase < 9.55e-6), 0.3, 0.0)
    vout = vout + np.where((phase >= 5e-6) & (phase < 9.55e-6), np.asarray(readings)[conversion], 0.0)
    codes = np.asarray(ranges)[conversion]
    table = np.column_stack([time, vout, smpr, smps, 1.2 * (codes & 1), 1.2 * (codes >> 1), rst])
    write_binary(tmp_path / "pedestal.raw",
                 ["time", "v(vout)", "v(smpr)", "v(smps)", "v(range0)", "v(range1)", "v(xrig.rst)"], table)
    return tmp_path


def test_pedestal_figures_per_range(tmp_path, capsys):
    steps = [0.004, -0.012, 0.003, 0.02, 0.001, -0.03, 0.002]
    readings = [0.0002, -0.0004, 0.0001, 0.002, 0.0, -0.003, 0.0]
    post.pedestal_figures(pedestal_run(tmp_path, steps=steps, readings=readings))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["pedestal_mv"]) == pytest.approx(30.0, abs=0.01)
    # zero_mv takes the 0.25 pF conversions alone
    assert float(figures["zero_mv"]) == pytest.approx(0.4, abs=0.01)
    assert float(figures["strobe_hold_mv"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["late_zero_mv"]) == pytest.approx(3.0, abs=0.01)


def test_pedestal_figures_refuse_wrong_ranges(tmp_path):
    with pytest.raises(SystemExit, match="ranges"):
        post.pedestal_figures(pedestal_run(tmp_path, ranges=(0, 0, 1, 1, 1, 2, 2)))
    with pytest.raises(SystemExit, match="expected"):
        post.pedestal_figures(pedestal_run(tmp_path, ranges=(0, 0, 0, 1, 1, 2)))
