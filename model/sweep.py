# Reading operating points from DC sweeps

import numpy as np


class SweepError(ValueError):
    pass


def crossing(x, y, target, what):
    """The x where y first passes target, by linear interpolation between the two points around it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    side = np.sign(y - target)
    changes = np.nonzero(side[:-1] * side[1:] <= 0)[0]
    if len(changes) == 0:
        raise SweepError(f"{what}: {target:.6g} lies outside the swept {y.min():.6g} to {y.max():.6g}")
    k = changes[0]
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def value_at(x, y, at, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not x.min() <= at <= x.max():
        raise SweepError(f"{what}: {at:.6g} lies outside the swept {x.min():.6g} to {x.max():.6g}")
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def slope_at(x, y, at, half_width, what):
    """dy/dx at x = at, from the straight-line fit of the points within half_width of it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    near = np.abs(x - at) <= half_width * (1 + 1e-9)
    if near.sum() < 3:
        raise SweepError(f"{what}: fewer than 3 swept points within {half_width:g} of {at:.6g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def columns(table, names, what):
    """The named columns of a sweep table as float arrays of one length, refusing a column that is
    missing, holds a value that is not a finite number, or is shorter than three points."""
    arrays = []
    for name in names:
        if name not in table:
            raise SweepError(f"{what}: no column {name} (has {', '.join(table) or 'none'})")
        try:
            values = np.asarray(table[name], dtype=float)
        except (TypeError, ValueError):
            raise SweepError(f"{what}: column {name} holds a value that is not a number") from None
        if values.ndim != 1 or len(values) < 3:
            raise SweepError(f"{what}: column {name} holds fewer than 3 points")
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{what}: column {name} holds a value that is not finite")
        arrays.append(values)
    if len({len(values) for values in arrays}) > 1:
        raise SweepError(f"{what}: the columns {', '.join(names)} differ in length")
    return arrays


def positive(value, name, what):
    """Refuse a small-signal figure whose sign says the sweep was read the wrong way round."""
    if not value > 0:
        raise SweepError(f"{what}: {name} is {value:.6g}, where a working block gives a positive one")
    return value


def pass_at_current(middle, low, high, current, output_step, window, what):
    """Gate voltage, gm, gds and sense current where the pass carries a current.

    The tables are gate sweeps (v-sweep) at the output, one output_step below it (low) and one above
    it (high), with i(vo) the current out of the pass into the output and i(vsn) the sense current.
    gm, gds and gm_sense are positive: the pass gives more current as GATE falls and as VOUT falls."""
    gate, drain, sense, pin, leakage = columns(
        middle, ["v-sweep", "i(vo)", "i(vsn)", "v(vdd)", "i(vg)"], f"{what}, middle sweep")
    gate_low, drain_low = columns(low, ["v-sweep", "i(vo)"], f"{what}, low sweep")
    gate_high, drain_high = columns(high, ["v-sweep", "i(vo)"], f"{what}, high sweep")

    # operating gate, then the slopes there
    gate_op = crossing(gate, drain, current, what)
    gm_pass = -slope_at(gate, drain, gate_op, window, what)
    gds_pass = (value_at(gate_low, drain_low, gate_op, what)
                - value_at(gate_high, drain_high, gate_op, what)) / (2 * output_step)
    gm_sense = -slope_at(gate, sense, gate_op, window, what)
    return {"gate": gate_op,
            "gm_pass": positive(gm_pass, "gm", what),
            "gds_pass": positive(gds_pass, "gds", what),
            "isense": value_at(gate, sense, gate_op, what),
            "gm_sense": positive(gm_sense, "gm of the sense finger", what),
            "vdd_pin": value_at(gate, pin, gate_op, what),
            "gate_leakage": value_at(gate, leakage, gate_op, what)}


def pass_at_gate(middle, gate_held, what):
    """Pass current, sense current and gate leakage with GATE held at a voltage."""
    gate, drain, sense, leakage = columns(middle, ["v-sweep", "i(vo)", "i(vsn)", "i(vg)"],
                                          f"{what}, middle sweep")
    return {"current": value_at(gate, drain, gate_held, what),
            "isense": value_at(gate, sense, gate_held, what),
            "gate_leakage": value_at(gate, leakage, gate_held, what)}


def feedback_for_gate(middle, gate_held, what):
    """FB that holds GATE at a voltage, from a feedback sweep (v-sweep) of the open amplifier."""
    feedback, gate = columns(middle, ["v-sweep", "v(gate)"], f"{what}, middle sweep")
    return crossing(feedback, gate, gate_held, what)


def amplifier_at_gate(middle, sides, gate_held, isense, sense_step, supply_step, window, what):
    """Gain, transconductance and the two side gains of the amplifier where it holds GATE at a voltage.

    middle is the feedback sweep with v(gate) open and i(vgh) the current into a GATE held at
    gate_held. sides holds the same sweep with the sense current a fraction sense_step below and
    above isense (sense_low, sense_high) and the supply supply_step below and above (supply_low,
    supply_high). a_ea, gm_ea and r_sense are positive: GATE rises with FB and falls as the sense
    current grows."""
    feedback, gate, held = columns(middle, ["v-sweep", "v(gate)", "i(vgh)"], f"{what}, middle sweep")
    side = {}
    for name in ("sense_low", "sense_high", "supply_low", "supply_high"):
        if name not in sides:
            raise SweepError(f"{what}: no {name} sweep")
        side[name] = columns(sides[name], ["v-sweep", "v(gate)"], f"{what}, {name} sweep")

    # operating feedback, then the gate of each side sweep there
    feedback_op = crossing(feedback, gate, gate_held, what)

    def gate_of(name):
        return value_at(*side[name], feedback_op, f"{what}, {name}")

    r_sense = (gate_of("sense_low") - gate_of("sense_high")) / (2 * sense_step * isense)
    return {"feedback": feedback_op,
            "a_ea": positive(slope_at(feedback, gate, feedback_op, window, what), "A_EA", what),
            "gm_ea": positive(slope_at(feedback, held, feedback_op, window, what), "gm_EA", what),
            "r_sense": positive(r_sense, "r_sense", what),
            "a_supply": (gate_of("supply_high") - gate_of("supply_low")) / (2 * supply_step)}
