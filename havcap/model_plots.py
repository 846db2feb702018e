# ============================================================================
# model_plots.py   Datasheet curves from the readout model
# ============================================================================
import shlex
import sys
from pathlib import Path

import matplotlib
import numpy as np

from havcap import model

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RANGE_LABELS = ("0.25 pF", "1 pF", "4 pF")
PLOT_TEMPERATURES = (-40.0, 27.0, 125.0)
USAGE = "usage: python3 -m havcap.model_plots OUTPUT_FOLDER PARAMETERS.json [PARAMETERS.json ...]"


def save(figure, path, command):
    """Write the PNG with the command that made it in its metadata."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": command})
    plt.close(figure)
    print(f"{path}: {command}")


def transfer_plot(corners, range_index, path, command):
    """Reading against Cx - Cref over 0 to 115% of full scale, each corner at its own temperature."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    reference_volts = corners[0].at(corners[0].corner_temp).reference_volts
    span = model.full_scale_span(range_index, reference_volts)
    for params in corners:
        delta, values = model.transfer_curve(range_index, params, params.corner_temp)
        axis.plot(delta * 1e12, values, lw=1.0, label=f"{params.corner}, {params.corner_temp:g} C")
    ideal = np.linspace(0, model.TOP_OF_RANGE * span, 2)
    axis.plot(ideal * 1e12, reference_volts * ideal / model.NOMINAL_CF[range_index],
              color="grey", lw=0.6, ls="--", label="Vp (Cx - Cref) / Cf, nominal")
    axis.axhline(model.FULL_SCALE_VOLTS, color="grey", lw=0.4)
    axis.set_xlabel("Cx - Cref (pF)")
    axis.set_ylabel("Reading (V)")
    axis.set_title(f"Model transfer curve, {RANGE_LABELS[range_index]} range", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    save(figure, path, command)


def error_plot(params, path, command):
    """Reading less Vp (Cx - Cref) / (N Cu), Cu the corner's unit at each temperature."""
    figure, axes = plt.subplots(1, len(RANGE_LABELS), figsize=(9.6, 3.4), sharey=True)
    units = [round(cf / model.NOMINAL_CF[0]) for cf in model.NOMINAL_CF]
    for range_index, axis in enumerate(axes):
        for temp in PLOT_TEMPERATURES:
            block = params.at(temp)
            unit = model.unit_capacitance(block)
            delta, values = model.transfer_curve(range_index, params, temp)
            ideal = block.reference_volts * delta / (units[range_index] * unit)
            percent = delta / model.full_scale_span(range_index, block.reference_volts) * 100
            axis.plot(percent, (values - ideal) * 1e3, lw=1.0, label=f"{temp:g} C")
        axis.set_title(f"{RANGE_LABELS[range_index]} range", fontsize=9)
        axis.set_xlabel("Cx - Cref (% of full scale)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("Reading error (mV)")
    axes[-1].legend(fontsize=8)
    figure.suptitle(f"Model reading against Vp (Cx - Cref) / (N Cu), {params.corner}", fontsize=9)
    save(figure, path, command)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(USAGE)
    folder = Path(argv[1])
    corners = [model.load_parameters(path) for path in argv[2:]]
    missing = [(params.corner, temp) for params in corners for temp in PLOT_TEMPERATURES
               if temp not in params.temperatures]
    if missing:
        raise SystemExit(f"no block parameters at {missing}")
    command = "python3 -m havcap.model_plots " + " ".join(shlex.quote(item) for item in argv[1:])

    for range_index in range(len(RANGE_LABELS)):
        transfer_plot(corners, range_index, folder / f"model_transfer_range{range_index}.png", command)
    for params in corners:
        error_plot(params, folder / f"model_error_{params.corner}.png", command)


if __name__ == "__main__":
    main(sys.argv)
