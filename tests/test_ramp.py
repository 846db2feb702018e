# ============================================================================
# test_ramp.py   Tests of the conversion judgement
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from havcap import ramp

VP = 1.2
CREF = 4e-12
CU = 0.25e-12


def ideal_sequence(cref_steps=True, stuck_range=None, scale=1.0):
    """Readings of a correct converter over the ramp, with optional faults."""
    steps = [0, 0, 0] + list(range(1, 101)) + list(range(99, -1, -1))
    code = 2
    items = []
    for count in steps:
        cx = CREF + count * 30e-15
        if stuck_range is not None:
            code = stuck_range
        delta = cx - CREF if cref_steps else cx
        reading = scale * VP * delta / (ramp.UNITS[code] * CU)
        ideal = VP * (cx - CREF) / (ramp.UNITS[code] * CU)
        next_code = code if stuck_range is not None else ramp.expected_range(code, ideal)
        items.append(ramp.Conversion(reading, code, cx, next_code))
        code = next_code
    return items


def test_correct_converter_has_no_wrong_conversion():
    items = ideal_sequence()
    assert len(items) == 203
    assert ramp.judge(items, VP, CREF, CU, 203) == []


def test_factor_of_two_gain_is_caught():
    wrong = ramp.judge(ideal_sequence(scale=2.0), VP, CREF, CU, 203)
    assert len(wrong) > 100


def test_swapped_sample_order_is_caught():
    wrong = ramp.judge(ideal_sequence(scale=-1.0), VP, CREF, CU, 203)
    assert len(wrong) > 100


def test_stuck_top_range_with_dead_reference_plate_is_caught():
    # Every reading lies above 115% of full scale here, and staying on the
    # top range obeys the rule for the readings, but not for the ideal values.
    wrong = ramp.judge(ideal_sequence(cref_steps=False, stuck_range=2), VP, CREF, CU, 203)
    assert len(wrong) > 50
    assert any("never used" in reason for _, reason in wrong)


def test_missing_range_counts():
    items = ideal_sequence(stuck_range=1)
    wrong = ramp.judge(items, VP, CREF, CU, 203)
    reasons = [reason for _, reason in wrong]
    assert "range 0 never used" in reasons and "range 2 never used" in reasons


def test_late_range_change_is_caught():
    items = ideal_sequence()
    for index, item in enumerate(items):
        if index > 3 and item.next_range != item.range_code:
            items[index] = ramp.Conversion(item.reading, item.range_code, item.cx, item.range_code)
            break
    assert len(ramp.judge(items, VP, CREF, CU, 203)) >= 1


def test_one_percent_boundary_both_ways():
    items = ideal_sequence()
    base = items[20]
    items[20] = ramp.Conversion(base.reading + 0.011, base.range_code, base.cx, base.next_range)
    assert [n for n, _ in ramp.judge(items, VP, CREF, CU, 203)] == [20]
    items[20] = ramp.Conversion(base.reading - 0.009, base.range_code, base.cx, base.next_range)
    assert ramp.judge(items, VP, CREF, CU, 203) == []


def test_short_record_fails():
    with pytest.raises(ValueError):
        ramp.judge(ideal_sequence()[:150], VP, CREF, CU, 203)


def test_bad_unit_capacitor_fails():
    with pytest.raises(ValueError):
        ramp.judge(ideal_sequence(), VP, CREF, 0.0, 203)


def test_conversions_from_waveforms():
    # Two conversions of 10 us: vout rises by 0.3 V then 0.5 V between the strobes.
    time = np.linspace(0, 30e-6, 30001)
    def pulse(start, width=0.3e-6):
        return np.where((time % 10e-6 >= start) & (time % 10e-6 < start + width), 1.2, 0.0)
    smpr = pulse(3.0e-6)
    smps = pulse(8.0e-6)
    period = (time // 10e-6).astype(int)
    rise = np.where(period == 0, 0.3, np.where(period == 1, 0.5, 0.1))
    vout = 1.5 + rise * np.clip((time % 10e-6 - 4e-6) / 1e-6, 0, 1)
    bit0 = np.where(period >= 1, 1.2, 0.0)
    bit1 = np.zeros_like(time)
    cx = np.full_like(time, 4.1e-12)
    items = ramp.conversions(time, vout, smpr, smps, bit0, bit1, cx, 0.6)
    assert len(items) == 2
    assert items[0].reading == pytest.approx(0.3, abs=1e-3)
    assert items[1].reading == pytest.approx(0.5, abs=1e-3)
    assert (items[0].range_code, items[0].next_range) == (0, 1)
    # Swapped strobes give the negative of the reading.
    swapped = ramp.conversions(time, vout, smps, smpr, bit0, bit1, cx, 0.6)
    assert swapped[0].reading < 0
    # A kick of 20 mV for 10 ns after the smps fall reaches a late sample alone.
    kicked = vout + np.where((time % 10e-6 > 8.302e-6) & (time % 10e-6 < 8.312e-6), 0.02, 0.0)
    late = ramp.conversions(time, kicked, smpr, smps, bit0, bit1, cx, 0.6, 5e-9)
    assert late[0].reading == pytest.approx(0.32, abs=1e-3)
    assert ramp.conversions(time, kicked, smpr, smps, bit0, bit1, cx, 0.6)[0].reading == pytest.approx(0.3, abs=1e-3)


# ----------------------------------------------------------------------------
# Graded ramp
# ----------------------------------------------------------------------------
DECK = Path(__file__).resolve().parent.parent / "benches" / "ramp.sp"


def test_deck_holds_the_graded_table():
    sequence = ramp.graded_sequence()
    table = ramp.deck_table(DECK)
    assert len(table) == len(sequence)
    assert np.allclose(table, sequence, rtol=0, atol=1e-19)
    count = re.search(r"^\.param conversions = \{demo \? (\d+) : (\d+)\}$", DECK.read_text(), re.M)
    assert count and int(count.group(2)) == len(sequence)
    assert int(count.group(1)) == len(ramp.demo_sequence())
    assert np.allclose(ramp.deck_table(DECK, "demo_table"), ramp.demo_sequence(), rtol=0, atol=1e-19)


def test_demo_visits_every_range_both_ways():
    visits = ramp.ideal_ranges(ramp.demo_sequence())
    peak = ramp.demo_sequence().index(max(ramp.demo_sequence()))
    assert set(visits[3:peak + 1]) == {0, 1, 2}
    assert set(visits[peak:]) == {0, 1, 2}


def test_graded_ramp_keeps_its_rules():
    sequence = ramp.graded_sequence()
    assert ramp.grading_faults(sequence) == []
    assert 60 <= len(sequence) <= 80
    assert max(sequence) == pytest.approx(3e-12)


def without_rising(sequence, low, high):
    peak = sequence.index(max(sequence))
    return [value for number, value in enumerate(sequence)
            if number > peak or not low < value < high]


def test_coarse_step_beside_a_threshold_is_caught():
    # 183.3 to 204.2 fF in one step on the 0.25 pF range, across its up threshold
    faults = ramp.grading_faults(without_rising(ramp.graded_sequence(), 184e-15, 204e-15))
    assert any("conversion" in fault and "step of" in fault and "on range 0" in fault for fault in faults)


def test_missing_guard_band_reading_is_caught():
    faults = ramp.grading_faults(without_rising(ramp.graded_sequence(), 180e-15, 194e-15))
    assert any("187.5 fF (up)" in fault for fault in faults)


def test_thirty_femtofarad_steps_break_the_fine_range():
    old = [0.0] * 3 + [k * 30e-15 for k in range(1, 101)] + [k * 30e-15 for k in range(99, -1, -1)]
    faults = ramp.grading_faults(old)
    assert any("on range 0" in fault for fault in faults)


def test_garbled_table_fails(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text(".func cx_table(k) {pwl(k,\n+ 0, 0.0, 1, x12)}\n")
    with pytest.raises(ValueError):
        ramp.deck_table(deck)
    deck.write_text(".func cx_table(k) {pwl(k,\n+ 0, 0.0, 2, 10.0)}\n")
    with pytest.raises(ValueError):
        ramp.deck_table(deck)
    deck.write_text("* no table\n")
    with pytest.raises(ValueError):
        ramp.deck_table(deck)
