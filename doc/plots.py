#!/usr/bin/env python3
# Datasheet plots
#
# Generates doc/plot_vout.png, plot_loop.png, plot_step.png, plot_wakeup.png and plot_psrr.png from
# the output of `make plots` (signoff sim of reg, loop, step, wakeup and psrr at tt, ss_cold and
# ff_hot). The PNGs are generated files: edit this script, not the pictures.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = {"5e-05": "50 uA", "0.002": "2 mA"}


class PlotInputError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as (x, [y1, y2, ...]) lists."""
    if not path.is_file():
        raise PlotInputError(f"missing bench output {path}")
    x = []
    ys = [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise PlotInputError(f"{path}:{number}: expected {2 * columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotInputError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        x.append(values[0])
        for index in range(columns):
            ys[index].append(values[2 * index + 1])
    if len(x) < 2:
        raise PlotInputError(f"{path}: fewer than two points")
    return x, ys


def run_folder(spec, bench, corner, load=None):
    name = corner if load is None else f"{corner}_iload_{load}"
    folder = spec / bench / name
    if not folder.is_dir():
        raise PlotInputError(f"missing run folder {folder}")
    return folder


def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotInputError(f"missing {path}")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def parse_where(where):
    """Split 'tt iload=5e-05 vdd=1.08' into the corner and its parameters."""
    fields = where.split()
    params = dict(field.split("=", 1) for field in fields[1:])
    return fields[0], params


# Output voltage over line and load
def plot_vout(spec, out):
    rows = [row for row in read_values(spec) if row["row"] == "vout"]
    if not rows:
        raise PlotInputError("values.csv holds no vout row")
    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    for corner in CORNERS:
        for load, label in LOADS.items():
            points = []
            for row in rows:
                where_corner, params = parse_where(row["where"])
                if where_corner == corner and params.get("iload") == load:
                    points.append((float(params["vdd"]), float(row["value"])))
            if not points:
                raise PlotInputError(f"values.csv has no vout at {corner}, {label}")
            points.sort()
            style = "-o" if load == "0.002" else "--s"
            axis.plot([p[0] for p in points], [p[1] * 1e3 for p in points], style,
                      color=COLOURS[corner], label=f"{corner}, {label}", markersize=4)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_ylim(885, 910)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "plot_vout.png", dpi=100)
    plt.close(figure)


# Loop gain and phase at both loads
def plot_loop(spec, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5.6, 5.0), sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec, "loop", corner, "0.002")
        frequency, (light_db, light_phase, full_db, full_phase) = read_wrdata(folder / "loop_gain.txt", 4)
        colour = COLOURS[corner]
        gain_axis.semilogx(frequency, full_db, "-", color=colour, label=f"{corner}, 2 mA")
        gain_axis.semilogx(frequency, light_db, "--", color=colour, label=f"{corner}, 50 uA")
        phase_axis.semilogx(frequency, full_phase, "-", color=colour)
        phase_axis.semilogx(frequency, light_phase, "--", color=colour)
    gain_axis.axhline(0, color="0.3", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    gain_axis.set_ylim(-40, 70)
    gain_axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=7, ncol=2)
    phase_axis.axhline(-135, color="0.3", linewidth=0.8)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "plot_loop.png", dpi=100)
    plt.close(figure)


# Load step
def plot_step(spec, out):
    figure, (vout_axis, load_axis) = plt.subplots(2, 1, figsize=(5.6, 4.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        folder = run_folder(spec, "step", corner)
        time, (vout, load) = read_wrdata(folder / "step_wave.txt", 2)
        window = [i for i, t in enumerate(time) if t >= 5e-6]
        vout_axis.plot([time[i] * 1e6 for i in window], [vout[i] * 1e3 for i in window],
                       color=COLOURS[corner], label=corner)
        if corner == "tt":
            load_axis.plot([time[i] * 1e6 for i in window], [load[i] * 1e3 for i in window], color="0.2")
    vout_axis.set_ylabel("VOUT (mV)")
    vout_axis.grid(True, alpha=0.4)
    vout_axis.legend(fontsize=7)
    load_axis.set_ylabel("Load (mA)")
    load_axis.set_xlabel("Time (us)")
    load_axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out / "plot_step.png", dpi=100)
    plt.close(figure)


# Wake-up with READY
def plot_wakeup(spec, out):
    figure, (vout_axis, ready_axis) = plt.subplots(2, 1, figsize=(5.6, 4.4), sharex=True,
                                                   gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        folder = run_folder(spec, "wakeup", corner, "0.002")
        time, (vout, ready, enable) = read_wrdata(folder / "wakeup_wave.txt", 3)
        colour = COLOURS[corner]
        microseconds = [t * 1e6 for t in time]
        vout_axis.plot(microseconds, vout, color=colour, label=corner)
        ready_axis.plot(microseconds, ready, color=colour)
        if corner == "tt":
            ready_axis.plot(microseconds, enable, ":", color="0.2", label="en")
    vout_axis.axhspan(0.882, 0.918, color="0.92", zorder=0)
    vout_axis.set_ylabel("VOUT (V)")
    vout_axis.grid(True, alpha=0.4)
    vout_axis.legend(fontsize=7)
    ready_axis.set_ylabel("en, READY (V)")
    ready_axis.set_xlabel("Time (us)")
    ready_axis.grid(True, alpha=0.4)
    ready_axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "plot_wakeup.png", dpi=100)
    plt.close(figure)


# Supply rejection at both loads
def plot_psrr(spec, out):
    figure, axis = plt.subplots(figsize=(5.6, 3.8))
    for corner in CORNERS:
        for load, label in LOADS.items():
            folder = run_folder(spec, "psrr", corner, load)
            frequency, (gain_db,) = read_wrdata(folder / "psrr_curve.txt", 1)
            style = "-" if load == "0.002" else "--"
            axis.semilogx(frequency, [-gain for gain in gain_db], style, color=COLOURS[corner],
                          label=f"{corner}, {label}")
    axis.axhline(0, color="0.3", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "plot_psrr.png", dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py SIM_OUT_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    out = Path(argv[2])
    try:
        for plot in (plot_vout, plot_loop, plot_step, plot_wakeup, plot_psrr):
            print(f"plots: {plot.__name__[5:]}")
            plot(spec, out)
    except PlotInputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
