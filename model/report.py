# Model records page

import json
import subprocess
import sys
from pathlib import Path

from .records import LINE_LOADS, LOAD_SUPPLIES, OUTPUT, worst

CORNERS = ["tt", "ss_cold", "ff_hot"]
PAGE = Path("doc/model.md")
SPOT_FREQUENCIES = [10, 100, 1e3, 10e3, 100e3, 1e6]
SPOT_LABELS = ["10", "100", "1 k", "10 k", "100 k", "1 M"]


def revision():
    """The commit that the records were made on, and whether the tree had changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "bench", "spice",
                                "layout", "sweeps", "signoff"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def load_records():
    found, missing = {}, []
    for corner in CORNERS:
        path = OUTPUT / f"{corner}.json"
        if path.is_file():
            found[corner] = json.loads(path.read_text())
        else:
            missing.append(corner)
    return found, missing


def point(record, vdd, load):
    for entry in record["points"]:
        if abs(entry["vdd"] - vdd) < 1e-9 and abs(entry["iload"] - load) < 1e-12:
            return entry
    raise KeyError(f"{record['corner']} has no model point at {vdd} V and {load} A")


def curve(record, key, value):
    """Model points along a line (key 'iload' held) or a load curve (key 'vdd' held)."""
    other = "vdd" if key == "iload" else "iload"
    chosen = [entry for entry in record["points"] if abs(entry[key] - value) < 1e-12]
    return sorted(chosen, key=lambda entry: entry[other])


def spot(spectrum, frequency, name="density"):
    frequencies = spectrum["frequency"]
    index = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] / frequency - 1))
    return spectrum[name][index]


def load_label(load):
    return f"{load * 1e6:.0f} uA" if load < 1e-3 else f"{load * 1e3:g} mA"


def agreement_table(records):
    lines = ["| Corner | VDD (V) | Load | Model (V) | Transistors (V) | Model less transistors (mV) |",
             "|---|---|---|---|---|---|"]
    for corner, record in records.items():
        for macro in record["macro"]:
            model = point(record, macro["vdd"], macro["iload"])["vout"]
            lines.append(f"| {corner} | {macro['vdd']:.2f} | {load_label(macro['iload'])} | "
                         f"{model:.5f} | {macro['vout']:.5f} | {(model - macro['vout']) * 1e3:+.2f} |")
    return lines


def parameter_table(records):
    lines = ["| Corner | GATE (V) | Held gate (V) | Vos (mV) | V0 (V) | A_EA | L | gm (mS) | "
             "gds (mS) | T |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        entry = point(record, 1.08, 2e-3)
        lines.append(f"| {corner} | {entry['gate']:.3f} | {entry['gate_held']:.3f} | "
                     f"{entry['vos'] * 1e3:.2f} | {entry['vout_held']:.3f} | {entry['a_ea']:.1f} | "
                     f"{entry['adaptive_loop']:.3f} | {entry['gm_pass'] * 1e3:.2f} | "
                     f"{entry['gds_pass'] * 1e3:.2f} | {entry['loop_gain']:.0f} |")
    return lines


def line_table(records):
    lines = ["| Corner | Load | VOUT at 1.08 V | at 1.20 V | at 1.32 V | Slope of the curve (mV/V) | "
             "Equation at 1.08 V (mV/V) | at 1.32 V (mV/V) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        for load in LINE_LOADS:
            points = curve(record, "iload", load)
            first, last = points[0], points[-1]
            middle = point(record, 1.20, load)
            slope = (last["vout"] - first["vout"]) / (last["vdd"] - first["vdd"])
            lines.append(f"| {corner} | {load_label(load)} | {first['vout']:.5f} | "
                         f"{middle['vout']:.5f} | {last['vout']:.5f} | {slope * 1e3:.2f} | "
                         f"{first['line_reg'] * 1e3:.2f} | {last['line_reg'] * 1e3:.2f} |")
    return lines


def load_table(records):
    lines = ["| Corner | VDD (V) | VOUT at 50 uA | at 2 mA | Slope of the curve (mV/mA) | "
             "Equation at 50 uA (mV/mA) | at 2 mA (mV/mA) |",
             "|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        for vdd in LOAD_SUPPLIES:
            points = curve(record, "vdd", vdd)
            first, last = points[0], points[-1]
            slope = (last["vout"] - first["vout"]) / (last["iload"] - first["iload"])
            lines.append(f"| {corner} | {vdd:.2f} | {first['vout']:.5f} | {last['vout']:.5f} | "
                         f"{slope:.3f} | {first['load_reg']:.3f} | {last['load_reg']:.3f} |")
    return lines


def noise_table(records):
    lines = ["| Corner | VDD (V) | Load | Model (uVrms) | Transistors, .noise (uVrms) | "
             "Model unity-gain frequency (MHz) |",
             "|---|---|---|---|---|---|"]
    for corner, record in records.items():
        for load in LINE_LOADS:
            model = record["noise"][f"{load:g}"]
            macro = record.get("macro_noise", {}).get(f"{load:g}")
            transistors = f"{macro['rms'] * 1e6:.1f}" if macro else "not run"
            lines.append(f"| {corner} | {record['vdd']:.2f} | {load_label(load)} | "
                         f"{model['rms'] * 1e6:.1f} | {transistors} | {model['ugf'] / 1e6:.2f} |")
    return lines


def spectrum_table(record):
    lines = ["| Frequency (Hz) | Load | Amplifier at FB | Divider at FB | Model at VOUT | "
             "Transistors at VOUT | Model over transistors |",
             "|---|---|---|---|---|---|---|"]
    for load in LINE_LOADS:
        model = record["noise"][f"{load:g}"]
        macro = record["macro_noise"][f"{load:g}"]
        for frequency, label in zip(SPOT_FREQUENCIES, SPOT_LABELS):
            ratio = spot(model, frequency) / spot(macro, frequency)
            lines.append(f"| {label} | {load_label(load)} | {spot(model, frequency, 'ea') * 1e9:.1f} | "
                         f"{spot(model, frequency, 'div') * 1e9:.1f} | {spot(model, frequency) * 1e9:.1f} | "
                         f"{spot(macro, frequency) * 1e9:.1f} | {ratio:.2f} |")
    return lines


def lowest(records):
    parts = []
    for corner, record in records.items():
        entry = worst(record["points"], "vout", -1)
        parts.append(f"{entry['vout']:.5f} V at {corner} ({entry['vdd']:.2f} V, "
                     f"{load_label(entry['iload'])})")
    return "The lowest model output over the grid is " + ", ".join(parts) + "."


def main():
    records, missing = load_records()
    if not records:
        print("report: no records in build/model-records; run make model-records", file=sys.stderr)
        return 1
    text = PAGE_TEXT.format(
        revision=revision(),
        lowest=lowest(records),
        agreement="\n".join(agreement_table(records)),
        parameters="\n".join(parameter_table(records)),
        line="\n".join(line_table(records)),
        load="\n".join(load_table(records)),
        noise="\n".join(noise_table(records)),
        spectrum="\n".join(spectrum_table(records["tt"])) if "tt" in records else
        "The typical corner's records are missing, so no spectrum is compared.",
        comparison=noise_comparison(records["tt"]) if "tt" in records else "",
        failures=failures(records, missing))
    PAGE.write_text(text)
    print(f"report: wrote {PAGE}")
    return 0


def failures(records, missing):
    lines = []
    for corner in missing:
        lines.append(f"- The records of {corner} are missing: its run failed or was not made "
                     f"(see build/model-records-run).")
    for corner, record in records.items():
        for macro in record["macro"]:
            difference = point(record, macro["vdd"], macro["iload"])["vout"] - macro["vout"]
            if abs(difference) > 5e-3:
                lines.append(f"- {corner}, {macro['vdd']:.2f} V, {load_label(macro['iload'])}: the "
                             f"model is {difference * 1e3:+.2f} mV from the transistors.")
    if not lines:
        lines.append("- No run failed, and every model point lies within 5 mV of the transistors.")
    return "\n".join(lines)


def noise_comparison(record):
    """Plain sentences on where the model's noise departs from the transistors' at tt."""
    if "macro_noise" not in record:
        return "The typical corner's transistor noise run is missing, so no comparison is made."
    sentences = []
    for load in LINE_LOADS:
        model = record["noise"][f"{load:g}"]
        macro = record["macro_noise"][f"{load:g}"]
        low_band = [abs(spot(model, f) / spot(macro, f) - 1) for f in SPOT_FREQUENCIES if f <= 1e5]
        top = spot(model, 1e6) / spot(macro, 1e6) - 1
        total = model["rms"] / macro["rms"] - 1
        sentences.append(
            f"At {load_label(load)} the two spectra agree within {max(low_band) * 100:.1f} % up to "
            f"100 kHz, the model reads {top * 100:+.1f} % at 1 MHz, and the integrated figure "
            f"differs by {total * 100:+.1f} % ({model['rms'] * 1e6:.1f} against "
            f"{macro['rms'] * 1e6:.1f} uVrms).")
    return " ".join(sentences)


PAGE_TEXT = """# Regulator model

This page is written by `python3 -m model.report` from the records of `make model-records` on
{revision}, which runs `signoff sim sweeps/model.toml model_records --corner tt,ss_cold,ff_hot`;
edit model/report.py, not this page. Every figure marked "model" comes from the equations below
with parameters from the block benches. Every figure marked "transistors" comes from ngspice on
the whole macro, with ldo_ea, ldo_pass and ldo_div from their extracted layouts and ldo_bias and
ldo_pg as schematics, as in the sign-off run.

## Equations

The model (model/ldo.py) linearises the loop about one held gate voltage. The pass bench finds the
gate voltage that carries the load and the divider current at VREF/beta, and its gm, gds and sense
current there, which give the loop gain. The amplifier bench gives its gains at that gate. GATE is
then held 10 mV higher, and the amplifier is run again with the sense current that the pass
delivers there, which gives the offset Vos. The pass's current at the held gate, through R_out,
gives V0, the output with GATE held.

| Quantity | Equation |
|---|---|
| Adaptive loop | L = gm_sense r_sense |
| Amplifier gain in the loop | A = A_EA/(1 - L) |
| Output resistance | R_out = 1/(gds + 1/R_div) |
| Loop gain | T = beta A gm R_out |
| Output voltage | VOUT = (VREF + Vos)/beta x T/(1 + T) + V0/(1 + T) |
| Load regulation | dVOUT/dIload = -R_out/(1 + T) |
| Gate tracking of VDD | k = (a_dd - L)/(1 - L) |
| Line regulation | dVOUT/dVDD = R_out (gds + gm (1 - k))/(1 + T) |
| Gate and output nodes | Y_gate = 1/R1 + s C1 + s Csn/(1 + s Rsn Csn), R1 = A/gm_EA, and Y_out = 1/R_out + s C_L |
| Loop gain against frequency | T(s) = beta gm_EA gm/(Y_gate Y_out + s gm Cc) |
| Output noise | v_out = abs(T/(1 + T))/beta sqrt(v_EA^2 + v_div^2) |

The current buffer holds CC at AC ground and hands Cc's current to GATE, so no capacitor joins
GATE and VOUT. Above the output's pole GATE sees the local feedback gm Cc/C_L, and the loop crosses
unity near beta gm_EA/(2 pi Cc), lowered by C1/(gm R_out) beside Cc and by the snubber.

The output moves with the loop gain by ((VREF + Vos)/beta - V0)/(1 + T), so the agreement with the
transistors checks T as well as Vos. For a linear amplifier and pass the held gate drops out. The
step of 10 mV puts V0 tens of mV from VREF/beta, and keeps the amplifier's gain with the adaptive
loop, which changes fast where L is near 1, close to its value at the operating gate. With L
above 1, as with k = 8 before the adaptive part was cut to k = 4, A and T turn negative. The
regulator is then still held by the main loop, since 1 + T = (1 - L + beta A_EA gm R_out)/(1 - L),
and the equations keep their form.

| Deck | Block | Parameters |
|---|---|---|
| bench/model_div.sp | ldo_div | beta, the 97 % tap, R_div, v_div at FB (.noise) |
| bench/model_pass.sp | ldo_pass, ISNS into a copy of the sense diode, CC held | GATE, gm, gds, sense current and gm_sense at the load, and the currents at the held gate |
| bench/model_pass_ac.sp | ldo_pass with the bench's 20 pF, VDD, VOUT and CC held | C1 and the snubber from GATE at 10 kHz and 300 MHz, Cc and C_L from VOUT at 1 MHz |
| bench/model_ea.sp | ldo_ea with ldo_bias and ldo_pg | A_EA, gm_EA (GATE held), r_sense and a_dd from FB sweeps, then Vos at the held gate |
| bench/model_ea_noise.sp | ldo_ea with ldo_bias and ldo_pg, a copy of Cc on CC | v_EA, input-referred at FB (.noise) |

## Agreement with the transistors

The sign-off row compares the model with the regulation bench's transient at 1.08 V and 2 mA. The
records repeat that comparison at every supply and load of the output row.

{agreement}

The main parameters at 1.08 V and 2 mA (model):

{parameters}

## Line and load regulation

The curves are the output-voltage equation at each supply and load, with the block benches rerun
there (model). The circles are the transistors. The slopes from the regulation equations are given
beside the slope of each curve, so the two can be compared. The model bench (`python3 -m
model.bench`) prints the two end-to-end figures of the sign-off rows in mV, from the model and from
the regulation bench's transient, with the model over the transistors: line regulation as VOUT at
1.32 V less VOUT at 1.08 V at 2 mA (line_model_mv, line_tran_mv, line_ratio), and load regulation
as VOUT at 2 mA less VOUT at 50 uA at 1.2 V (load_model_mv, load_tran_mv, load_ratio).

![Line regulation](model_line.png)

{line}

![Load regulation](model_load.png)

{load}

{lowest}

## Noise

The model's noise is taken at each corner's own supply, as the noise row is. The transistor figure
is bench/noise.sp on the macro at the typical corner, an estimate from .noise.

![Output noise](model_noise.png)

{noise}

At the typical corner, by frequency (nV/sqrt(Hz)):

{spectrum}

{comparison} The model shapes only the amplifier's and the divider's densities, through the
current-buffer loop above. It leaves out the pass array's channel noise, the mirror's pole, the
buffer's pole at CC and any noise that reaches GATE other than through the amplifier's input, so it
is least exact near the loop's unity-gain frequency, where the loop no longer suppresses them.

## Failures

{failures}
"""

if __name__ == "__main__":
    sys.exit(main())
