# ============================================================================
# flow_bench.py   Stock OpenROAD flow on havcap_logic
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "report_slack.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "havcap_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("results", "logs", "reports", "objects")

SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_group_slack(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise FlowError(f"{path}: no slack table")

    slacks = []
    for line in lines[2:]:
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable row '{line}'")
        slacks.append(float(match.group(2)))
    return min(slacks)


def corner_slacks(reports, path_delay):
    return {corner: read_group_slack(Path(reports) / f"havcap_slack_{corner}_{path_delay}.rpt")
            for corner in CORNERS}


def read_route_violations(log_path, drc_path):
    counts = ROUTE_VIOLATIONS.findall(read_text(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no violation count from the detailed router")
    count = int(counts[-1])

    listed = len(DRC_ENTRY.findall(read_text(drc_path)))
    if listed != count:
        raise FlowError(f"{drc_path}: lists {listed} violations, the router's log {count}")
    return count


def check_constraints(path):
    text = read_text(path).strip()
    if text:
        raise FlowError(f"{path}: check_setup found problems\n{text}")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make(run_dir, targets, log_name, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder")

    # Yosys's abc can hang with a long TMPDIR, so it is set short here.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={run_dir}", "NUM_CORES=1", *extra, *targets]
    log = Path(run_dir) / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=run_dir, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(targets)} exited with {result.returncode} (log {log})\n{tail}")


def run_flow(run_dir):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # Stale results would let make skip every step.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run_dir / folder, ignore_errors=True)

    # Synthesis to the final report and GDS. The flow's make lvs is left out
    # because it fails as installed.
    make(run_dir, ["finish"], "flow.log")
    make(run_dir, ["run"], "slack.log",
         [f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=havcap_slack"])

    tail = Path(PLATFORM) / DESIGN / VARIANT
    return run_dir / "reports" / tail, run_dir / "logs" / tail


def measure(reports, logs):
    check_constraints(Path(reports) / "havcap_check_setup.rpt")
    setup = corner_slacks(reports, "max")
    hold = corner_slacks(reports, "min")
    violations = read_route_violations(Path(logs) / "5_2_route.log",
                                       Path(reports) / "5_route_drc.rpt")
    return setup, hold, violations


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock ORFS flow on havcap_logic")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    run_dir = args.out or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("flow_bench: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        reports, logs = run_flow(run_dir)
        setup, hold, violations = measure(reports, logs)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
