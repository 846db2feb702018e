# ============================================================================
# test_logic_bench.py   Logic bench figures on clean and slipped RTL
# ============================================================================
import shutil
from pathlib import Path

import pytest

from havcap import logic_bench

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


def figures(capsys, out, **options):
    status = logic_bench.main(["--out", str(out), *sum(
        ([f"--{key.replace('_', '-')}", str(value)] for key, value in options.items()), [])])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: int(value) for name, value in values.items()}


def slipped_rtl(tmp_path, name, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    path = folder / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


# ----------------------------------------------------------------------------
# Clean and slipped RTL
# ----------------------------------------------------------------------------
def test_clean_rtl_gives_no_errors(tmp_path, capsys):
    assert figures(capsys, tmp_path) == (0, {"errors": 0, "unknown_outputs": 0})


@pytest.mark.parametrize("name, old, new", [
    ("havcap_range.sv", "!lo_sync[1] && range", "!hi_sync[1] && range"),
    ("havcap_range.sv", "(fix || decided)", "(fix || 1'b1)"),
    ("havcap_seq.sv", "(slot_next >= 5'd5) && (slot_next <= 5'd9)",
     "(slot_next >= 5'd4) && (slot_next <= 5'd9)"),
    ("havcap_seq.sv", "smps  <= (slot_next == 5'd24)", "smps  <= (slot_next == 5'd25)"),
    ("havcap_seq.sv", "end else if (!ready) begin\n      fast  <= 1'b0;",
     "end else if (1'b0) begin\n      fast  <= 1'b0;"),
])
def test_slip_gives_errors(tmp_path, capsys, name, old, new):
    status, values = figures(capsys, tmp_path / "out", rtl=slipped_rtl(tmp_path, name, old, new))
    assert status == 0
    assert values["errors"] > 0


def test_unreset_output_is_unknown(tmp_path, capsys):
    rtl = slipped_rtl(tmp_path, "havcap_seq.sv", "      fast  <= 1'b1;\n", "")
    status, values = figures(capsys, tmp_path / "out", rtl=rtl)
    assert status == 0
    assert values["unknown_outputs"] > 0


# ----------------------------------------------------------------------------
# Runs that cannot finish
# ----------------------------------------------------------------------------
def test_missing_source_fails(tmp_path, capsys):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    (rtl / "havcap_range.sv").unlink()
    status, values = figures(capsys, tmp_path / "out", rtl=rtl)
    assert status != 0
    assert values == {}


def test_bench_that_stops_early_fails(tmp_path, capsys):
    bench = tmp_path / "logic_tb.sv"
    text = logic_bench.LOGIC_BENCH.read_text()
    assert text.count("    // Random conversions\n") == 1
    bench.write_text(text.replace("    // Random conversions\n", "    $finish;\n"))
    status, values = figures(capsys, tmp_path / "out", logic_bench=bench)
    assert status != 0
    assert values == {}


def test_bench_that_does_not_compile_fails(tmp_path, capsys):
    bench = tmp_path / "logic_reset_tb.sv"
    bench.write_text(logic_bench.RESET_BENCH.read_text().replace("endmodule", ""))
    status, values = figures(capsys, tmp_path / "out", reset_bench=bench)
    assert status != 0
    assert values == {}


# ----------------------------------------------------------------------------
# Completion lines
# ----------------------------------------------------------------------------
LOGIC_DONE = "logic_tb complete: seed 2, 11526 cycles, 139188 checks, 3 errors"
ERROR_LINE = "error at 11562.5 ns, slot 0 of conversion 1: range is 01, expected 10"


def test_completion_line_is_read():
    text = "\n".join([ERROR_LINE] * 3 + [LOGIC_DONE])
    assert logic_bench.logic_errors(text, 2) == 3
    reset = "logic_reset_tb complete: inputs unknown, 677 slots, 1360 samples, 0 unknown bits"
    assert logic_bench.unknown_bits(reset, "unknown") == 0


@pytest.mark.parametrize("text", [
    "",
    ERROR_LINE,
    LOGIC_DONE.replace("3 errors", "x errors"),
    LOGIC_DONE.replace("complete", "compl") + "\n" + ERROR_LINE,
    LOGIC_DONE + "\n" + LOGIC_DONE,
    LOGIC_DONE.replace("3 errors", "0 errors") + "\n" + ERROR_LINE,
    LOGIC_DONE.replace("139188 checks", "0 checks"),
    LOGIC_DONE,
])
def test_garbled_output_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.logic_errors(text, 2)


def test_wrong_seed_or_inputs_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.logic_errors("\n".join([ERROR_LINE] * 3 + [LOGIC_DONE]), 1)
    reset = "logic_reset_tb complete: inputs known, 677 slots, 1360 samples, 0 unknown bits"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_bits(reset, "unknown")
