# ============================================================================
# plots.py   Datasheet curves from bench results
# ============================================================================
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

from havcap.post import step_times
from havcap.raw import read_raw, vector

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CAPACITANCE_PF = {0: 0.25, 1: 1.0, 2: 4.0}


def ramp_plot(table_path, image_path, title):
    rows = list(csv.DictReader(open(table_path)))
    if not rows:
        raise SystemExit(f"{table_path}: no conversions")
    delta = [float(row["cx_minus_cref_pf"]) for row in rows]
    reading = [float(row["reading_v"]) for row in rows]
    feedback = [CAPACITANCE_PF[int(row["range"])] for row in rows]
    peak = delta.index(max(delta))
    rising = [number for number in range(len(rows)) if 3 <= number <= peak]
    falling = [number for number in range(len(rows)) if number >= peak]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    top.plot([delta[n] for n in rising], [reading[n] for n in rising], ".-", ms=3, label="Cx rising")
    top.plot([delta[n] for n in falling], [reading[n] for n in falling], ".-", ms=3, label="Cx falling")
    top.axhline(0.90, color="grey", lw=0.6, ls="--")
    top.axhline(0.15, color="grey", lw=0.6, ls="--")
    top.set_ylabel("Reading (V)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.step([delta[n] for n in rising], [feedback[n] for n in rising], where="post", label="Cx rising")
    bottom.step([delta[n] for n in falling], [feedback[n] for n in falling], where="post", label="Cx falling")
    bottom.set_yscale("log")
    bottom.set_yticks([0.25, 1, 4], ["0.25", "1", "4"])
    bottom.set_yticks([], minor=True)
    bottom.set_ylabel("Cf (pF)")
    bottom.set_xlabel("Cx - Cref (pF)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    Path(image_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image_path, dpi=90)


def settle_plot(raw_paths, image_path, title):
    """Error of vout against the line fitted from 8 to 16 us, one curve a run."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for label, raw_path in raw_paths:
        data = read_raw(raw_path)
        time = vector(data, "time")
        vout = vector(data, "vout")
        steps = step_times(time, vector(data, "cx_plate"))
        steps = steps[steps + 16e-6 <= time[-1]]
        if steps.size == 0:
            raise SystemExit(f"{raw_path}: no integration step with 16 us after it")
        start = steps[-1]
        window = (time >= start + 8e-6) & (time <= start + 16e-6)
        slope, intercept = np.polyfit(time[window], vout[window], 1)
        span = (time >= start) & (time <= start + 8e-6)
        error_mv = np.abs(vout[span] - (slope * time[span] + intercept)) * 1e3
        # Below 1 uV the error is the solver's, so it is left out.
        error_mv = np.where(error_mv >= 1e-3, error_mv, np.nan)
        axis.semilogy((time[span] - start) * 1e6, error_mv, lw=0.8, label=label)
    axis.axhline(1.0, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("Time after the excitation step (us)")
    axis.set_ylabel("|vout - final line| (mV)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3, which="both")
    figure.tight_layout()
    Path(image_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image_path, dpi=90)


def noise_plot(table_path, image_path, title):
    """cx_rms_ff against temperature from a csv of corner, temp_c, cx_rms_ff."""
    rows = list(csv.DictReader(open(table_path)))
    if not rows:
        raise SystemExit(f"{table_path}: no noise figures")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in sorted({row["corner"] for row in rows}):
        points = sorted((float(row["temp_c"]), float(row["cx_rms_ff"]))
                        for row in rows if row["corner"] == corner)
        axis.plot([t for t, _ in points], [n for _, n in points], "o-", ms=4, label=corner)
    axis.axhline(0.3, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Input-referred noise (fF rms)")
    axis.set_ylim(bottom=0)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    Path(image_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image_path, dpi=90)


USAGE = """usage: python3 -m havcap.plots ramp TABLE IMAGE [TITLE]
       python3 -m havcap.plots settle IMAGE TITLE LABEL=RAW [LABEL=RAW ...]
       python3 -m havcap.plots noise TABLE IMAGE TITLE"""


def main(argv):
    if len(argv) >= 4 and argv[1] == "ramp":
        title = argv[4] if len(argv) > 4 else "Ramp at 100 kHz, tt"
        ramp_plot(argv[2], argv[3], title)
    elif len(argv) >= 5 and argv[1] == "settle":
        runs = [item.split("=", 1) for item in argv[4:]]
        if any(len(run) != 2 for run in runs):
            raise SystemExit(USAGE)
        settle_plot(runs, argv[2], argv[3])
    elif len(argv) == 5 and argv[1] == "noise":
        noise_plot(argv[2], argv[3], argv[4])
    else:
        raise SystemExit(USAGE)


if __name__ == "__main__":
    main(sys.argv)
