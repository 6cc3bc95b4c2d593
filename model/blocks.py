# Block benches that give the model its parameters

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, sweep
from .ldo import VREF, Parameters

# Steps of the finite differences: output, sense current (relative), supply
OUTPUT_STEP = 5e-3
SENSE_STEP = 0.05
SUPPLY_STEP = 10e-3

# The held gate, above the operating gate
# Far enough that V0 sits tens of mV from VREF/beta and VOUT depends on T, and near enough that the
# amplifier's gain with the adaptive loop, which changes fast where L is near 1, holds over the step.
HELD_STEP = 10e-3

# Sweep steps, which must match bench/model_pass.sp and bench/model_ea.sp, and the fit windows
GATE_WINDOW = 2e-3
FEEDBACK_STEP = 0.1e-3
FEEDBACK_WINDOW = 2.5 * FEEDBACK_STEP

# Inner nodes of the amplifier bench
PROBES = ["v(xopen.xea.diode)", "v(xopen.xea.tail)", "v(vref)", "v(xopen.xea.vrefi)"]

# The divider is read at the specification's output
VOUT_NOMINAL = 0.9


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path

    def run(self, deck, tag, control=(), **params):
        return ngspice.run(deck, self.header, self.netlist, params, self.folder / tag, control)


def divider(corner, vout):
    folder, found = corner.run("model_div.sp", "div", vout=vout)
    noise = ngspice.table(folder / "div_noise.txt", ["frequency", "onoise_spectrum"])
    return {"beta": ngspice.need(found, "beta", "model_div.sp"),
            "tap": ngspice.need(found, "tap", "model_div.sp"),
            "r_div": ngspice.need(found, "r_div", "model_div.sp"),
            "frequency": np.array(noise["frequency"]),
            "noise": np.array(noise["onoise_spectrum"])}


def pass_sweeps(corner, tag, vdd, vout):
    """The pass bench's gate sweeps at the output and a step either side of it."""
    folder, _ = corner.run("model_pass.sp", tag, vdd=vdd, vout=vout, step=OUTPUT_STEP)
    columns = ["v-sweep", "i(vo)", "i(vsn)", "v(vdd)"]
    return (ngspice.table(folder / "pass_mid.txt", columns + ["i(vg)"]),
            ngspice.table(folder / "pass_low.txt", columns),
            ngspice.table(folder / "pass_high.txt", columns))


def pass_array(tables, currents):
    """Gate voltage, gm, gds and sense current where the pass carries each of the currents."""
    points = []
    for current in currents:
        found = sweep.pass_at_current(*tables, current, OUTPUT_STEP, GATE_WINDOW,
                                      f"pass at {current * 1e3:.4g} mA")
        points.append({"current": current, **found})
    return points


def pass_capacitance(corner, tag, vdd, vout, gate):
    """GATE's own capacitance and its snubber, Cc, and all of VOUT with GATE and CC held."""
    _, found = corner.run("model_pass_ac.sp", tag, vdd=vdd, vout=vout, gate=gate)
    figures = {name: ngspice.need(found, name, "model_pass_ac.sp")
               for name in ("c_gate_low", "g_gate_high", "c_gate_high", "c_out_total", "c_comp")}
    return {"c_gate": figures["c_gate_high"], "r_snubber": 1 / figures["g_gate_high"],
            "c_snubber": figures["c_gate_low"] - figures["c_gate_high"],
            "c_comp": figures["c_comp"], "c_out": figures["c_out_total"]}


def amplifier_sweeps(corner, tag, vdd, gate, isense, pgtap, leakage):
    """The amplifier bench's feedback sweeps, GATE open, and GATE held at gate for gm_EA."""
    folder, _ = corner.run("model_ea.sp", tag, vdd=vdd, gate=gate, isense=isense, pgtap=pgtap,
                           leakage=leakage, step=SENSE_STEP, supply_step=SUPPLY_STEP)
    middle = ngspice.table(folder / "ea_mid.txt", ["v-sweep", "v(gate)", "i(vgh)"] + PROBES)
    sides = {name: ngspice.table(folder / f"ea_{name}.txt", ["v-sweep", "v(gate)"])
             for name in ("sense_low", "sense_high", "supply_low", "supply_high")}
    return middle, sides


def amplifier(corner, tag, div, tables, pas):
    """The amplifier where it holds GATE at the pass's operating gate, and Vos and V0 at the held gate.

    The amplifier is run again at the held gate with the sense current and leakage that the pass
    gives there, and the pass's current there is turned into V0 through R_out."""
    vout = VREF / div["beta"]
    pgtap = div["tap"] * vout
    gate, isense = pas["gate"], pas["isense"]
    what = f"amplifier at GATE {gate:.4g} V"

    # gains at the operating gate
    middle, sides = amplifier_sweeps(corner, f"{tag}_ea", pas["vdd_pin"], gate, isense, pgtap,
                                     pas["gate_leakage"])
    found = sweep.amplifier_at_gate(middle, sides, gate, isense, SENSE_STEP, SUPPLY_STEP,
                                    FEEDBACK_WINDOW, what)
    feedback, diode, tail, reference, inner = sweep.columns(middle, ["v-sweep"] + PROBES, what)
    at = found["feedback"]
    found.update(diode=sweep.value_at(feedback, diode, at, what),
                 tail=sweep.value_at(feedback, tail, at, what),
                 reference_drop=sweep.value_at(feedback, reference - inner, at, what))

    # offset and output with GATE held a step above
    held = gate + HELD_STEP
    what = f"GATE held at {held:.4g} V"
    pass_held = sweep.pass_at_gate(tables[0], held, what)
    rerun, _ = amplifier_sweeps(corner, f"{tag}_ea_held", pas["vdd_pin"], held,
                                pass_held["isense"], pgtap, pass_held["gate_leakage"])
    r_out = 1 / (pas["gds_pass"] + 1 / div["r_div"])
    found.update(gate_held=held, vos=sweep.feedback_for_gate(rerun, held, what) - VREF,
                 vout_held=vout + (pass_held["current"] - pas["current"]) * r_out)
    return found


def amplifier_noise(corner, tag, vdd, feedback, isense, pgtap, leakage):
    folder, _ = corner.run("model_ea_noise.sp", tag, vdd=vdd, fb=feedback, isense=isense,
                           pgtap=pgtap, leakage=leakage)
    noise = ngspice.table(folder / "ea_noise.txt", ["frequency", "inoise_spectrum"])
    return np.array(noise["frequency"]), np.array(noise["inoise_spectrum"])


def parameters(div, pas, ea, caps=None, frequency=None, noise_ea=None):
    """The model's parameters from the divider, pass and amplifier benches at one point.

    Without the capacitance and noise benches, the capacitances and the amplifier's density, which
    only the noise and the unity-gain frequency use, are left as NaN."""
    if caps is None:
        caps = {name: np.nan for name in ("c_gate", "r_snubber", "c_snubber", "c_comp", "c_out")}
    if frequency is None:
        frequency = div["frequency"]
        noise_ea = np.full(len(frequency), np.nan)
    return Parameters(beta=div["beta"], r_div=div["r_div"], vos=ea["vos"],
                      vout_held=ea["vout_held"], a_ea=ea["a_ea"],
                      gm_ea=ea["gm_ea"], r_sense=ea["r_sense"], a_supply=ea["a_supply"],
                      gm_pass=pas["gm_pass"], gds_pass=pas["gds_pass"], gm_sense=pas["gm_sense"],
                      frequency=frequency, noise_ea=noise_ea, noise_div=div["noise"], **caps)


def static_blocks(corner, vdd, iload, div, tag):
    """The pass and amplifier benches at one supply and load: the pass where it carries the load and
    the divider current at VREF/beta, and the amplifier there and at the held gate."""
    vout = VREF / div["beta"]
    tables = pass_sweeps(corner, f"{tag}_pass", vdd, vout)
    pas = pass_array(tables, [iload + vout / div["r_div"]])[0]
    return pas, amplifier(corner, tag, div, tables, pas)


def operating_point(corner, vdd, iload, div, tag="op"):
    """Every parameter of the model at one supply and load, and the bench values behind them."""
    vout = VREF / div["beta"]
    pas, ea = static_blocks(corner, vdd, iload, div, tag)
    caps = pass_capacitance(corner, f"{tag}_pass_ac", pas["vdd_pin"], vout, pas["gate"])
    frequency, noise_ea = amplifier_noise(corner, f"{tag}_ea_noise", pas["vdd_pin"],
                                          ea["feedback"], pas["isense"], div["tap"] * vout,
                                          pas["gate_leakage"])
    if len(frequency) != len(div["frequency"]) or \
            np.any(np.abs(frequency / div["frequency"] - 1) > 1e-6):
        raise ngspice.SimulationError("the amplifier and divider noise runs differ in frequency")
    return parameters(div, pas, ea, caps, frequency, noise_ea), {**pas, **ea, "vout_ideal": vout}


def static_point(corner, vdd, iload, div, tag):
    """The model's DC parameters at one supply and load, without the capacitance and noise benches."""
    return parameters(div, *static_blocks(corner, vdd, iload, div, tag))
