import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import curves

SIZE = (6.4, 4.2)
DPI = 100
LOAD_DESIGN = 40.0
TYPICAL = "tt"
COLOURS = {"tt": "#1f5fa8", "ss_hot": "#c0392b", "ss_cold": "#7d3c98", "ff_cold": "#1e8449"}
SUPPLY_COLOURS = ["#7d3c98", "#1f5fa8", "#1e8449", "#c0392b", "#b9770e"]


def corner_label(corner):
    vdd, temp = curves.CORNERS[corner]
    return f"{corner}, {vdd:.1f} V, {temp} C"


def figure(columns=1):
    drawing, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    return drawing, axes


def finish(drawing, path, source):
    drawing.tight_layout(rect=(0, 0.05, 1, 1))
    drawing.text(0.01, 0.012, source, fontsize=6.5, color="#555555")
    drawing.savefig(path, dpi=DPI)
    plt.close(drawing)
    print(f"wrote {path}")


def output_power(run, corners, path, name):
    drawing, (power, efficiency) = figure(2)
    for corner in corners:
        steps = curves.sweep_steps(run, corner)
        style = dict(color=COLOURS[corner], marker=".", markersize=4, linewidth=1.2)
        power.plot(steps["drive_dbm"], steps["pout_dbm"], label=corner_label(corner), **style)
        efficiency.plot(steps["drive_dbm"], steps["pae_pct"], **style)
    power.axhline(14, color="#999999", linewidth=0.8, linestyle="--")
    power.text(-19.5, 14.4, "14 dBm at ss_hot", fontsize=7, color="#777777")
    power.set_ylabel("output power (dBm)")
    efficiency.set_ylabel("PAE (%)")
    for axes in (power, efficiency):
        axes.set_xlabel("available drive (dBm)")
        axes.grid(True, linewidth=0.4, alpha=0.5)
    power.legend(fontsize=7, loc="lower right")
    finish(drawing, path, f"doc/plots.py from {name}; sweep bench, extracted driver and cells")


def main_load(run, corners, path, name):
    drawing, axes = figure()
    for corner in corners:
        below, resistance, reactance = curves.main_load(curves.sweep_steps(run, corner))
        axes.plot(resistance, reactance, color=COLOURS[corner], marker="o", markersize=3, linewidth=1.2, label=corner_label(corner))
        axes.plot(resistance[-1], reactance[-1], color=COLOURS[corner], marker="s", markersize=6)
        axes.plot(resistance[0], reactance[0], color=COLOURS[corner], marker="^", markersize=6)
    axes.plot([LOAD_DESIGN, LOAD_DESIGN], [LOAD_DESIGN, 0], color="#999999", marker="x", linestyle=":", markersize=8,
              label=f"combiner design, R_L = {LOAD_DESIGN:.0f} ohm")
    axes.annotate("R_L(1 + j), back-off", (LOAD_DESIGN, LOAD_DESIGN), xytext=(4, -10), textcoords="offset points", fontsize=7, color="#777777")
    axes.annotate("R_L, full drive", (LOAD_DESIGN, 0), xytext=(4, 4), textcoords="offset points", fontsize=7, color="#777777")
    axes.plot([], [], color="#555555", marker="^", linestyle="none", label="last step below 6 dB back-off")
    axes.plot([], [], color="#555555", marker="s", linestyle="none", label="full drive")
    axes.set_xlabel("main cell's load, resistance (ohm)")
    axes.set_ylabel("reactance (ohm)")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=-3)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower left")
    finish(drawing, path, f"doc/plots.py from {name}; sweep bench, extracted driver and cells")


def linearity(run, path, name):
    model = curves.model_sweep(run, TYPICAL)
    tones = curves.model_imd3(run, TYPICAL)
    transistors = curves.transistor_sweep(run, TYPICAL)
    drawing, (phase, intermodulation) = figure(2)
    for index, vdd in enumerate(curves.supplies(model)):
        pout, shift = curves.am_pm(model, vdd)
        phase.plot(pout, shift, color=SUPPLY_COLOURS[index % len(SUPPLY_COLOURS)], linewidth=1.2, label=f"model, {vdd:.2f} V")
    shift = transistors["phase_deg"] - transistors["phase_deg"][-1]
    vdd = curves.CORNERS[TYPICAL][0]
    phase.plot(transistors["pout_dbm"], shift, color="black", marker="o", markersize=3, linestyle="none", label=f"transistors, {vdd:.1f} V")
    for index, vdd in enumerate(curves.supplies(tones)):
        level, ratio = curves.imd3(tones, vdd)
        intermodulation.plot(level, ratio, color=SUPPLY_COLOURS[index % len(SUPPLY_COLOURS)], linewidth=1.2, label=f"{vdd:.2f} V")
    phase.set_xlabel("output power (dBm)")
    phase.set_ylabel("AM-PM, phase from full drive (deg)")
    intermodulation.set_xlabel("two-tone output power, total (dBm)")
    intermodulation.set_ylabel("IMD3 (dBc)")
    # under its lowest block-run level the model is a straight line, and its imd3 falls away
    intermodulation.set_ylim(bottom=-80)
    for axes in (phase, intermodulation):
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(fontsize=7)
    finish(drawing, path, f"doc/plots.py from {name}; model bench at {TYPICAL}, {curves.CORNERS[TYPICAL][1]} C, model and transistors")


PLOTS = ("power", "load", "linearity")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots")
    parser.add_argument("run", help="folder that holds spec/ of a signoff run")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corners", nargs="+", default=list(curves.CORNERS), choices=list(curves.CORNERS))
    parser.add_argument("--plots", nargs="+", default=list(PLOTS), choices=PLOTS)
    parser.add_argument("--name", help="the run as the footer names it (default: the folder)")
    options = parser.parse_args(arguments)
    name = options.name or options.run
    if not os.path.isdir(os.path.join(options.run, "spec")):
        print(f"plots: {options.run} holds no spec folder", file=sys.stderr)
        return 1
    try:
        if "power" in options.plots:
            output_power(options.run, options.corners, os.path.join(options.out, "output_power.png"), name)
        if "load" in options.plots:
            main_load(options.run, options.corners, os.path.join(options.out, "main_load.png"), name)
        if "linearity" in options.plots:
            linearity(options.run, os.path.join(options.out, "linearity.png"), name)
    except curves.BadRun as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
