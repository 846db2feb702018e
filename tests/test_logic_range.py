# ============================================================================
# test_logic_range.py   Range of the first conversions after reset
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("havcap_seq.sv", "havcap_range.sv", "havcap_logic.sv")]
BENCH = ROOT / "tests" / "cases" / "range_after_reset_tb.sv"


def ranges_after_reset(tmp_path, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True,
                         text=True)
    lines = re.findall(r"conversion (\d+) range (\S+) sel (\S+)", run.stdout)
    if len(lines) < 3:
        raise AssertionError(f"too few conversions in the log:\n{run.stdout}")
    for _, code, sel in lines:
        if not re.fullmatch(r"[01]+", code + sel):
            raise AssertionError(f"unknown range after reset: {code} {sel}")
    return [int(code, 2) for _, code, _ in lines]


def test_first_conversion_runs_on_4_pf(tmp_path):
    # Readings below 15% throughout: 4 pF for conversion 0, then one range down
    # a conversion.
    assert ranges_after_reset(tmp_path)[:3] == [2, 1, 0]


def test_fixed_range_applies_from_conversion_0(tmp_path):
    assert ranges_after_reset(tmp_path, "+fix=1", "+fix_range=1")[:3] == [1, 1, 1]
