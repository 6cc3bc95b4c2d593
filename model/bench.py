# Kreslo model against the transistors

import os
import sys
from pathlib import Path

from . import blocks, ldo, ngspice

NOISE_BAND = (10.0, 1e6)

# Line regulation at 2 mA over the supply range, load regulation at 1.2 V over the load range
LINE = [(1.08, 2e-3), (1.32, 2e-3)]
LOAD = [(1.20, 50e-6), (1.20, 2e-3)]


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ngspice.SimulationError(f"${name} is not set; run this through signoff")
    return value


def transistors(corner, vdd, iload, tag="macro"):
    """The whole macro in the regulation bench's transient, every analog block as transistors."""
    _, found = corner.run("reg.sp", tag, vdd=vdd, iload=iload)
    return {name: ngspice.need(found, name, "reg.sp")
            for name in ("vout", "vout_before_en", "pg_ratio")}


def point_tag(vdd, iload):
    return f"{vdd:.2f}_{iload * 1e6:.0f}u"


def regulation(corner, div, known):
    """Line and load regulation in mV, from the model and from the macro's transient, each as VOUT at
    the higher supply or load less VOUT at the lower one. known maps (vdd, iload) to the model's and
    the transistors' output already found there."""
    outputs = {point_tag(*point): found for point, found in known.items()}
    for vdd, iload in LINE + LOAD:
        tag = point_tag(vdd, iload)
        if tag not in outputs:
            p = blocks.static_point(corner, vdd, iload, div, f"reg_{tag}")
            outputs[tag] = (ldo.output_voltage(p),
                            transistors(corner, vdd, iload, f"macro_{tag}")["vout"])
        model, tran = outputs[tag]
        print(f"model: {vdd:.2f} V, {iload * 1e3:g} mA: model {model:.6f} V, "
              f"transistors {tran:.6f} V", flush=True)

    # differences, and the model over the transistors
    figures = {}
    for name, (low, high) in (("line", LINE), ("load", LOAD)):
        low, high = outputs[point_tag(*low)], outputs[point_tag(*high)]
        model, tran = (1e3 * (high[k] - low[k]) for k in (0, 1))
        if tran == 0:
            raise ValueError(f"the transistors give no {name} regulation to compare with")
        figures.update({f"{name}_model_mv": model, f"{name}_tran_mv": tran,
                        f"{name}_err_mv": model - tran, f"{name}_ratio": model / tran})
    return figures


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    iload = float(environment("SIGNOFF_ILOAD"))
    corner = blocks.Corner(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                           Path(environment("SIGNOFF_DIR")))
    print(f"model: corner {environment('SIGNOFF_CORNER')}, {vdd:g} V, {iload * 1e3:g} mA", flush=True)

    # block benches, then the model
    div = blocks.divider(corner, blocks.VOUT_NOMINAL)
    p, op = blocks.operating_point(corner, vdd, iload, div)
    vout_model = ldo.output_voltage(p)
    noise = ldo.integrate_noise(p.frequency, ldo.output_noise(p), *NOISE_BAND)

    # transistors
    macro = transistors(corner, vdd, iload)
    error = vout_model - macro["vout"]

    # line and load regulation, model and transistors
    known = {(vdd, iload): (vout_model, macro["vout"])}
    figures = {
        "vout_model": vout_model,
        "vout_tran": macro["vout"],
        "err_mv": abs(error) * 1e3,
        "vout_before_en": macro["vout_before_en"],
        "pg_ratio": macro["pg_ratio"],
        "beta": p.beta,
        "gate_held_v": op["gate_held"],
        "vos_mv": p.vos * 1e3,
        "vout_held": p.vout_held,
        "a_ea": p.a_ea,
        "adaptive_loop": ldo.adaptive_loop_gain(p),
        "gm_ea_us": p.gm_ea * 1e6,
        "gate_v": op["gate"],
        "gate_leakage_na": op["gate_leakage"] * 1e9,
        "isense_ua": op["isense"] * 1e6,
        "gm_pass_ms": p.gm_pass * 1e3,
        "gds_pass_ms": p.gds_pass * 1e3,
        "loop_gain": ldo.loop_gain(p),
        "ugf_mhz": ldo.unity_gain_frequency(p) / 1e6,
        "load_reg_mv_per_ma": ldo.load_regulation(p),
        "line_reg_mv_per_v": ldo.line_regulation(p) * 1e3,
        "noise_uvrms": noise * 1e6,
        **regulation(corner, div, known),
    }
    print(f"model: {'over' if error > 0 else 'under'} the transistors by {abs(error) * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"model: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
