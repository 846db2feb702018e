# ============================================================================
# test_measure.py   Tests of settling, linearity, noise and start-up figures
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from havcap import measure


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
