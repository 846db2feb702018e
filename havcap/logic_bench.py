# ============================================================================
# logic_bench.py   Icarus runs of the range logic testbenches
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_FILES = ("havcap_seq.sv", "havcap_range.sv", "havcap_logic.sv")
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"

SEEDS = (1, 2, 3)
RESET_INPUTS = ("known", "unknown")

LOGIC_END = re.compile(r"logic_tb complete: seed (\d+), (\d+) cycles, (\d+) checks, (\d+) errors")
RESET_END = re.compile(
    r"logic_reset_tb complete: inputs (\w+), (\d+) slots, (\d+) samples, (\d+) unknown bits")
LOGIC_REPORT = re.compile(r"error at ")
RESET_REPORT = re.compile(r"unknown at ")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tools and sources
# ----------------------------------------------------------------------------
def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


def rtl_sources(folder):
    paths = [Path(folder) / name for name in RTL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("missing RTL source: " + ", ".join(missing))
    return paths


def compile_bench(bench, top, sources, image, log):
    bench = Path(bench)
    if not bench.is_file():
        raise BenchError(f"missing testbench: {bench}")
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(bench), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {bench.name} (exit {result.returncode}):\n"
                         f"{result.stderr.strip()}")


def simulate(image, plusargs, log):
    command = ["vvp", "-n", str(image), *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {image.name} {' '.join(plusargs)} exited with {result.returncode}; "
                         f"see {log}")
    return result.stdout


# ----------------------------------------------------------------------------
# Completion lines
# ----------------------------------------------------------------------------
# A run counts only with exactly one completion line. Reported lines must
# agree with its count, so a log cut short or run together is refused.
def completion(text, pattern, report, name):
    lines = [line.strip() for line in text.splitlines()]
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} completion lines in its output, one expected")
    reported = sum(1 for line in lines if report.match(line))
    count = int(found[0].groups()[-1])
    if reported > count or (count > 0) != (reported > 0):
        raise BenchError(f"{name}: {reported} reported lines against a count of {count}")
    return found[0]


def logic_errors(text, seed):
    match = completion(text, LOGIC_END, LOGIC_REPORT, "logic_tb")
    seed_run, cycles, checks, errors = map(int, match.groups())
    if seed_run != seed:
        raise BenchError(f"logic_tb: ran seed {seed_run}, {seed} given")
    if cycles == 0 or checks == 0:
        raise BenchError("logic_tb: completed with nothing checked")
    return errors


def unknown_bits(text, inputs):
    match = completion(text, RESET_END, RESET_REPORT, "logic_reset_tb")
    if match.group(1) != inputs:
        raise BenchError(f"logic_reset_tb: ran with inputs {match.group(1)}, {inputs} given")
    slots, samples, unknown = map(int, match.groups()[1:])
    if slots == 0 or samples == 0:
        raise BenchError("logic_reset_tb: completed with nothing sampled")
    return unknown


def shown(text, report, label):
    for line in text.splitlines():
        if report.match(line.strip()):
            print(f"{label}: {line.strip()}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(out, rtl=ROOT / "rtl", logic_bench=LOGIC_BENCH, reset_bench=RESET_BENCH):
    require_tools()
    sources = rtl_sources(rtl)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    logic_image = out / "logic_tb.vvp"
    reset_image = out / "logic_reset_tb.vvp"
    compile_bench(logic_bench, "logic_tb", sources, logic_image, out / "logic_tb.compile.log")
    compile_bench(reset_bench, "logic_reset_tb", sources, reset_image,
                  out / "logic_reset_tb.compile.log")

    errors = 0
    for seed in SEEDS:
        text = simulate(logic_image, [f"+seed={seed}"], out / f"logic_tb.seed{seed}.log")
        errors += logic_errors(text, seed)
        shown(text, LOGIC_REPORT, f"logic_tb seed {seed}")

    unknown = 0
    for inputs in RESET_INPUTS:
        text = simulate(reset_image, [f"+inputs={inputs}"], out / f"logic_reset_tb.{inputs}.log")
        unknown += unknown_bits(text, inputs)
        shown(text, RESET_REPORT, f"logic_reset_tb inputs {inputs}")

    return errors, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m havcap.logic_bench",
                                     description="Icarus runs of the range logic testbenches")
    parser.add_argument("--out", help="folder for images and logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--logic-bench", default=str(LOGIC_BENCH))
    parser.add_argument("--reset-bench", default=str(RESET_BENCH))
    args = parser.parse_args(argv)

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("logic_bench: SIGNOFF_DIR is not set and no --out was given", file=sys.stderr)
        return 1
    try:
        errors, unknown = run(out, args.rtl, args.logic_bench, args.reset_bench)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"errors = {errors}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
