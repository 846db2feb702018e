# ============================================================================
# plots.py   Datasheet curves from bench results
# ============================================================================
import csv
import sys
from pathlib import Path

import matplotlib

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
    rising = [number for number in range(len(rows)) if 3 <= number <= 102]
    falling = [number for number in range(len(rows)) if number > 102]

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


def main(argv):
    if len(argv) < 4 or argv[1] != "ramp":
        raise SystemExit("usage: python3 -m havcap.plots ramp READINGS.csv IMAGE.png [TITLE]")
    title = argv[4] if len(argv) > 4 else "Ramp at 100 kHz, tt"
    ramp_plot(argv[2], argv[3], title)


if __name__ == "__main__":
    main(sys.argv)
