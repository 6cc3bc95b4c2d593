# Kreslo regulator equations

from dataclasses import dataclass

import numpy as np

VREF = 0.75


@dataclass
class Parameters:
    beta: float           # FB over VOUT
    r_div: float          # ohm, whole divider
    vos: float            # V, FB - VREF that holds GATE where the pass needs it at VREF/beta
    a_ea: float           # GATE over FB, sense current held
    gm_ea: float          # S, amplifier output current over FB, GATE held
    r_sense: float        # ohm, fall of GATE per ampere of sense current
    a_supply: float       # GATE over VDD, sense current held
    gm_pass: float        # S
    gds_pass: float       # S
    gm_sense: float       # S, sense finger
    c_gate: float         # F, GATE to ground
    c_miller: float       # F, GATE to VOUT (Cc and the pass's Cgd)
    c_out: float          # F, VOUT to ground with the load
    frequency: np.ndarray   # Hz
    noise_ea: np.ndarray    # V/sqrt(Hz), amplifier input-referred
    noise_div: np.ndarray   # V/sqrt(Hz), divider at FB


def adaptive_loop_gain(p):
    """The adaptive bias is a local positive loop: GATE down, sense current up, tail up, GATE down."""
    return p.gm_sense * p.r_sense


def amplifier_gain(p):
    return p.a_ea / (1 - adaptive_loop_gain(p))


def output_resistance(p):
    return 1 / (p.gds_pass + 1 / p.r_div)


def loop_gain(p):
    return p.beta * amplifier_gain(p) * p.gm_pass * output_resistance(p)


def output_voltage(p):
    """The offset is taken at the gate voltage that the pass needs at VREF/beta, so the loop gain
    acts on the offset alone. Multiplying VREF by T/(1 + T) as well would count the finite gain
    twice, since the 5T's offset at the operating gate voltage already is that gain error."""
    t = loop_gain(p)
    return (VREF + p.vos * t / (1 + t)) / p.beta


def load_regulation(p):
    """dVOUT/dIload in ohm."""
    return -output_resistance(p) / (1 + loop_gain(p))


def supply_tracking(p):
    """dGATE/dVDD in the loop, where the sense current also follows the supply."""
    loop = adaptive_loop_gain(p)
    return (p.a_supply - loop) / (1 - loop)


def line_regulation(p):
    """dVOUT/dVDD: the pass sees gds across it and gm times what GATE fails to track of VDD."""
    drive = p.gds_pass + p.gm_pass * (1 - supply_tracking(p))
    return output_resistance(p) * drive / (1 + loop_gain(p))


def loop_gain_at(p, frequency):
    """Two-stage Miller loop: amplifier output (R1, C1) and VOUT (R2, C2) with Cc between them."""
    s = 2j * np.pi * np.asarray(frequency)
    r1 = amplifier_gain(p) / p.gm_ea
    r2 = output_resistance(p)
    c1, c2, cc = p.c_gate, p.c_out, p.c_miller
    numerator = loop_gain(p) * (1 - s * cc / p.gm_pass)
    b1 = r1 * (c1 + cc) + r2 * (c2 + cc) + p.gm_pass * r1 * r2 * cc
    b2 = r1 * r2 * (c1 * c2 + cc * (c1 + c2))
    return numerator / (1 + s * b1 + s * s * b2)


def unity_gain_frequency(p):
    frequency = np.logspace(3, 10, 7001)
    magnitude = np.abs(loop_gain_at(p, frequency))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the loop gain never crosses unity between 1 kHz and 10 GHz")
    k = below[0]
    return float(np.exp(np.interp(0, np.log([magnitude[k], magnitude[k - 1]]),
                                  np.log([frequency[k], frequency[k - 1]]))))


def output_noise(p):
    """Output density: amplifier and divider at FB, through the closed loop's 1/beta T/(1 + T)."""
    t = loop_gain_at(p, p.frequency)
    closed = np.abs(t / (1 + t)) / p.beta
    return closed * np.sqrt(p.noise_ea ** 2 + p.noise_div ** 2)


def integrate_noise(frequency, density, low, high):
    """RMS of a density over [low, high], each interval taken as a power law, as ngspice does."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise ValueError("the spectrum needs rising frequencies and positive densities")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        exponent = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * np.log(stop / start)
        else:
            rise = exponent + 1
            total += s1 * f1 / rise * ((stop / f1) ** rise - (start / f1) ** rise)
    return float(np.sqrt(total))
