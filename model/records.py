# Kreslo model records over line and load, and its noise

import json
import sys
from pathlib import Path

from . import blocks, ldo, ngspice
from .bench import NOISE_BAND, environment, transistors

SUPPLIES = [1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32]
LOADS = [50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 1.5e-3, 2e-3]
LINE_LOADS = [50e-6, 2e-3]
LOAD_SUPPLIES = [1.08, 1.20, 1.32]
OUTPUT = Path("build/model-records")


def worst(points, key, direction):
    """The point whose key is lowest (direction -1) or highest (+1); the first one on a tie."""
    if not points:
        raise ValueError(f"no points to pick the worst {key} from")
    best = points[0]
    for point in points[1:]:
        if direction * (point[key] - best[key]) > 0:
            best = point
    return best


def grid():
    """(supply, load) pairs of the line curves at two loads and the load curves at three supplies."""
    pairs = {(vdd, load) for vdd in SUPPLIES for load in LINE_LOADS}
    pairs |= {(vdd, load) for vdd in LOAD_SUPPLIES for load in LOADS}
    return sorted(pairs)


def regulation(corner, div):
    """The model at every grid point, one pass sweep for each supply."""
    vout = ldo.VREF / div["beta"]
    points = []
    for vdd in SUPPLIES:
        loads = [load for supply, load in grid() if supply == vdd]
        currents = [load + vout / div["r_div"] for load in loads]
        tables = blocks.pass_sweeps(corner, f"pass_{vdd:.2f}", vdd, vout)
        for load, pas in zip(loads, blocks.pass_array(tables, currents)):
            ea = blocks.amplifier(corner, f"{vdd:.2f}_{load * 1e6:.0f}u", div, tables, pas)
            p = blocks.parameters(div, pas, ea)
            points.append({"vdd": vdd, "iload": load, "vout": ldo.output_voltage(p),
                           "line_reg": ldo.line_regulation(p), "load_reg": ldo.load_regulation(p),
                           "loop_gain": ldo.loop_gain(p), "vos": p.vos,
                           "vout_held": p.vout_held, "gate_held": ea["gate_held"],
                           "a_ea": p.a_ea, "adaptive_loop": ldo.adaptive_loop_gain(p),
                           "gm_pass": p.gm_pass, "gds_pass": p.gds_pass, "gate": pas["gate"]})
    return points


def noise(corner, div, vdd):
    spectra = {}
    for load in LINE_LOADS:
        p, _ = blocks.operating_point(corner, vdd, load, div, tag=f"noise_{load * 1e6:.0f}u")
        density = ldo.output_noise(p)
        spectra[f"{load:g}"] = {"frequency": p.frequency.tolist(), "density": density.tolist(),
                                "ea": p.noise_ea.tolist(), "div": p.noise_div.tolist(),
                                "rms": ldo.integrate_noise(p.frequency, density, *NOISE_BAND),
                                "ugf": ldo.unity_gain_frequency(p)}
    return spectra


def macro_noise(corner, vdd):
    """bench/noise.sp on the transistors, with its spectrum written out."""
    spectra = {}
    for load in LINE_LOADS:
        control = ["set wr_vecnames", "set wr_singlescale", "setplot noise1",
                   "wrdata macro_noise.txt onoise_spectrum"]
        folder, found = corner.run("noise.sp", f"macro_noise_{load * 1e6:.0f}u", control,
                                   vdd=vdd, iload=load)
        table = ngspice.table(folder / "macro_noise.txt", ["frequency", "onoise_spectrum"])
        spectra[f"{load:g}"] = {"frequency": table["frequency"],
                                "density": table["onoise_spectrum"],
                                "rms": ngspice.need(found, "vn_uvrms", "noise.sp") * 1e-6}
    return spectra


def macro_points(corner):
    """The regulation bench's transient at the supplies and loads of the output row."""
    points = []
    for vdd in LOAD_SUPPLIES:
        for load in LINE_LOADS:
            tag = f"reg_{vdd:.2f}_{load * 1e6:.0f}u"
            points.append({"vdd": vdd, "iload": load,
                           "vout": transistors(corner, vdd, load, tag)["vout"]})
    return points


def main():
    name = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = blocks.Corner(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                           Path(environment("SIGNOFF_DIR")))
    print(f"records: corner {name}", flush=True)

    # model over line and load, then its noise at the corner's supply
    div = blocks.divider(corner, blocks.VOUT_NOMINAL)
    points = regulation(corner, div)
    record = {"corner": name, "vdd": vdd, "beta": div["beta"], "points": points,
              "noise": noise(corner, div, vdd), "macro": macro_points(corner)}
    if name == "tt":
        record["macro_noise"] = macro_noise(corner, vdd)

    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / f"{name}.json").write_text(json.dumps(record, indent=1))
    lowest = worst(points, "vout", -1)
    steepest = worst(points, "line_reg", +1)
    print(f"vout_lowest = {lowest['vout']:.6g}")
    print(f"line_reg_worst_mv_per_v = {steepest['line_reg'] * 1e3:.6g}")
    for load, spectrum in record["noise"].items():
        print(f"noise_{float(load) * 1e6:.0f}u_uvrms = {spectrum['rms'] * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"records: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
