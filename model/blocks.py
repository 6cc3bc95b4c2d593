# Block benches that give the model its parameters

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .ldo import VREF, Parameters
from .sweep import crossing, slope_at, value_at

# Steps of the finite differences: output, sense current (relative), supply
OUTPUT_STEP = 5e-3
SENSE_STEP = 0.05
SUPPLY_STEP = 10e-3

# Feedback sweep of the amplifier bench, which must match bench/model_ea.sp
FEEDBACK_STEP = 0.1e-3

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


def pass_array(corner, tag, vdd, vout, currents):
    """Gate voltage, gm, gds and sense current where the pass carries each of the currents."""
    folder, _ = corner.run("model_pass.sp", tag, vdd=vdd, vout=vout, step=OUTPUT_STEP)
    columns = ["v-sweep", "i(vo)", "i(vsn)", "v(vdd)"]
    middle = ngspice.table(folder / "pass_mid.txt", columns + ["i(vg)"])
    low = ngspice.table(folder / "pass_low.txt", columns)
    high = ngspice.table(folder / "pass_high.txt", columns)
    gate = np.array(middle["v-sweep"])
    points = []
    for current in currents:
        what = f"pass at {current * 1e3:.4g} mA"
        gate_op = crossing(gate, middle["i(vo)"], current, what)
        window = 2e-3
        low_current = value_at(gate, low["i(vo)"], gate_op, what)
        high_current = value_at(gate, high["i(vo)"], gate_op, what)
        points.append({
            "gate": gate_op,
            "gm_pass": -slope_at(gate, middle["i(vo)"], gate_op, window, what),
            "gds_pass": (low_current - high_current) / (2 * OUTPUT_STEP),
            "isense": value_at(gate, middle["i(vsn)"], gate_op, what),
            "gm_sense": -slope_at(gate, middle["i(vsn)"], gate_op, window, what),
            "vdd_pin": value_at(gate, middle["v(vdd)"], gate_op, what),
            "gate_leakage": value_at(gate, middle["i(vg)"], gate_op, what),
        })
    return points


def pass_capacitance(corner, tag, vdd, vout, gate):
    folder, found = corner.run("model_pass_ac.sp", tag, vdd=vdd, vout=vout, gate=gate)
    total = ngspice.need(found, "c_gate_total", "model_pass_ac.sp")
    miller = ngspice.need(found, "c_miller", "model_pass_ac.sp")
    out = ngspice.need(found, "c_out_total", "model_pass_ac.sp")
    return {"c_gate": total - miller, "c_miller": miller, "c_out": out - miller}


def amplifier(corner, tag, vdd, gate, isense, pgtap, leakage):
    """Offset, gain and the two side gains at the gate voltage that the pass needs, with the sense
    current and the pass block's leakage into GATE fed in."""
    folder, _ = corner.run("model_ea.sp", tag, vdd=vdd, gate=gate, isense=isense, pgtap=pgtap,
                           leakage=leakage, step=SENSE_STEP, supply_step=SUPPLY_STEP)
    probes = ["v(xopen.xea.diode)", "v(xopen.xea.tail)", "v(vref)", "v(xopen.xea.vrefi)"]
    middle = ngspice.table(folder / "ea_mid.txt", ["v-sweep", "v(gate)", "i(vgh)"] + probes)
    sides = {name: ngspice.table(folder / f"ea_{name}.txt", ["v-sweep", "v(gate)"])
             for name in ("sense_low", "sense_high", "supply_low", "supply_high")}
    feedback = np.array(middle["v-sweep"])
    what = f"amplifier at GATE {gate:.4g} V"
    feedback_op = crossing(feedback, middle["v(gate)"], gate, what)
    window = 2.5 * FEEDBACK_STEP

    def gate_of(name):
        return value_at(feedback, sides[name]["v(gate)"], feedback_op, f"{what}, {name}")

    sense_span = 2 * SENSE_STEP * isense
    return {
        "vos": feedback_op - VREF,
        "a_ea": slope_at(feedback, middle["v(gate)"], feedback_op, window, what),
        "gm_ea": slope_at(feedback, middle["i(vgh)"], feedback_op, window, what),
        "r_sense": (gate_of("sense_low") - gate_of("sense_high")) / sense_span,
        "a_supply": (gate_of("supply_high") - gate_of("supply_low")) / (2 * SUPPLY_STEP),
        "feedback": feedback_op,
        "diode": value_at(feedback, middle["v(xopen.xea.diode)"], feedback_op, what),
        "tail": value_at(feedback, middle["v(xopen.xea.tail)"], feedback_op, what),
        "reference_drop": value_at(feedback, np.array(middle["v(vref)"])
                                   - np.array(middle["v(xopen.xea.vrefi)"]), feedback_op, what),
    }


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
        caps = {"c_gate": np.nan, "c_miller": np.nan, "c_out": np.nan}
    if frequency is None:
        frequency = div["frequency"]
        noise_ea = np.full(len(frequency), np.nan)
    return Parameters(beta=div["beta"], r_div=div["r_div"], vos=ea["vos"], a_ea=ea["a_ea"],
                      gm_ea=ea["gm_ea"], r_sense=ea["r_sense"], a_supply=ea["a_supply"],
                      gm_pass=pas["gm_pass"], gds_pass=pas["gds_pass"], gm_sense=pas["gm_sense"],
                      frequency=frequency, noise_ea=noise_ea, noise_div=div["noise"], **caps)


def operating_point(corner, vdd, iload, div, tag="op"):
    """Every parameter of the model at one supply and load, and the bench values behind them."""
    vout = VREF / div["beta"]
    current = iload + vout / div["r_div"]
    pas = pass_array(corner, f"{tag}_pass", vdd, vout, [current])[0]
    pgtap = div["tap"] * vout
    ea = amplifier(corner, f"{tag}_ea", pas["vdd_pin"], pas["gate"], pas["isense"], pgtap,
                   pas["gate_leakage"])
    caps = pass_capacitance(corner, f"{tag}_pass_ac", vdd, vout, pas["gate"])
    frequency, noise_ea = amplifier_noise(corner, f"{tag}_ea_noise", pas["vdd_pin"],
                                          ea["feedback"], pas["isense"], pgtap,
                                          pas["gate_leakage"])
    if len(frequency) != len(div["frequency"]) or \
            np.any(np.abs(frequency / div["frequency"] - 1) > 1e-6):
        raise ngspice.SimulationError("the amplifier and divider noise runs differ in frequency")
    return parameters(div, pas, ea, caps, frequency, noise_ea), {**pas, **ea, "vout_ideal": vout}
