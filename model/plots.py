# Generates doc/model_line.png, doc/model_load.png and doc/model_noise.png from the model records

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .records import LINE_LOADS, LOAD_SUPPLIES  # noqa: E402
from .report import curve, load_label, load_records  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


def line_plot(records, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        for load, style in zip(LINE_LOADS, ("--", "-")):
            points = curve(record, "iload", load)
            axes.plot([p["vdd"] for p in points], [p["vout"] for p in points], style,
                      color=COLOURS[corner], label=f"{corner}, {load_label(load)}")
        axes.plot([m["vdd"] for m in record["macro"]], [m["vout"] for m in record["macro"]], "o",
                  color=COLOURS[corner], markerfacecolor="none")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Line regulation, model (lines) and transistors (circles)")
    finish(figure, axes, path)


def load_plot(records, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        for vdd, style in zip(LOAD_SUPPLIES, (":", "--", "-")):
            points = curve(record, "vdd", vdd)
            axes.plot([p["iload"] * 1e3 for p in points], [p["vout"] for p in points], style,
                      color=COLOURS[corner], label=f"{corner}, {vdd:.2f} V")
        axes.plot([m["iload"] * 1e3 for m in record["macro"]], [m["vout"] for m in record["macro"]],
                  "o", color=COLOURS[corner], markerfacecolor="none")
    axes.set_xlabel("Load (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Load regulation, model (lines) and transistors (circles)")
    finish(figure, axes, path)


def noise_plot(records, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        for load, style in zip(LINE_LOADS, ("--", "-")):
            spectrum = record["noise"][f"{load:g}"]
            axes.loglog(spectrum["frequency"], [d * 1e9 for d in spectrum["density"]], style,
                        color=COLOURS[corner], label=f"{corner}, {load_label(load)}")
        for load, style in zip(LINE_LOADS, ("--", "-")):
            macro = record.get("macro_noise", {}).get(f"{load:g}")
            if macro:
                axes.loglog(macro["frequency"], [d * 1e9 for d in macro["density"]], style,
                            color="black", linewidth=0.8,
                            label=f"{corner}, {load_label(load)}, transistors")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise, model and transistors (.noise)")
    finish(figure, axes, path)


def finish(figure, axes, path):
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def main():
    records, missing = load_records()
    if not records:
        print("plots: no records in build/model-records; run make model-records", file=sys.stderr)
        return 1
    for corner in missing:
        print(f"plots: the records of {corner} are missing and are left out", file=sys.stderr)
    line_plot(records, "doc/model_line.png")
    load_plot(records, "doc/model_load.png")
    noise_plot(records, "doc/model_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
