# Kreslo regulator equations

from dataclasses import dataclass

import numpy as np

VREF = 0.75


@dataclass
class Parameters:
    beta: float           # FB over VOUT
    r_div: float          # ohm, whole divider
    vos: float            # V, FB - VREF that holds GATE at the held gate voltage
    vout_held: float      # V, VOUT with GATE held at that same voltage (V0)
    a_ea: float           # GATE over FB, sense current held
    gm_ea: float          # S, amplifier output current over FB, GATE held
    r_sense: float        # ohm, fall of GATE per ampere of sense current
    a_supply: float       # GATE over VDD, sense current held
    gm_pass: float        # S
    gds_pass: float       # S
    gm_sense: float       # S, sense finger
    c_gate: float         # F, GATE to AC ground, the snubber left out
    r_snubber: float      # ohm, gate snubber
    c_snubber: float      # F, gate snubber
    c_comp: float         # F, Cc, VOUT into CC
    c_out: float          # F, VOUT to AC ground with GATE and CC held, Cc and the load included
    frequency: np.ndarray   # Hz
    noise_ea: np.ndarray    # V/sqrt(Hz), amplifier input-referred
    noise_div: np.ndarray   # V/sqrt(Hz), divider at FB


def adaptive_loop_gain(p):
    """The adaptive bias is a local positive loop: GATE down, sense current up, tail up, GATE down.

    Above 1 it would make A and T negative. The closed loop would still be held by
    1 + T = (1 - L + beta A_EA gm R_out)/(1 - L), and every closed-loop equation below holds."""
    return p.gm_sense * p.r_sense


def amplifier_gain(p):
    return p.a_ea / (1 - adaptive_loop_gain(p))


def output_resistance(p):
    return 1 / (p.gds_pass + 1 / p.r_div)


def loop_gain(p):
    return p.beta * amplifier_gain(p) * p.gm_pass * output_resistance(p)


def output_voltage(p):
    """The loop linearised about one held gate voltage: the amplifier needs FB = VREF + Vos to hold
    GATE there, and the pass and divider then give V0. VOUT moves from V0 towards (VREF + Vos)/beta
    by T/(1 + T)."""
    t = loop_gain(p)
    return (VREF + p.vos) / p.beta * t / (1 + t) + p.vout_held / (1 + t)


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
    """Current-buffer loop broken at FB. The buffer holds CC at AC ground and hands Cc's current to
    GATE, so the two nodes obey

        Y_gate v_gate = gm_EA v_fb + s Cc v_out
        Y_out v_out = -gm v_gate

    with Y_gate = 1/R1 + s C1 + s Csn/(1 + s Rsn Csn) and Y_out = 1/R_out + s C_L, which gives
    T = beta gm_EA gm/(Y_gate Y_out + s gm Cc). Above the output's pole GATE sees the local
    feedback gm Cc/C_L, and where Cc outweighs C1/(gm R_out) T crosses unity near
    beta gm_EA/(2 pi Cc). No capacitor joins GATE and VOUT, so there is no right-half-plane zero."""
    s = 2j * np.pi * np.asarray(frequency)
    r1 = amplifier_gain(p) / p.gm_ea
    snubber = s * p.c_snubber / (1 + s * p.r_snubber * p.c_snubber)
    y_gate = 1 / r1 + s * p.c_gate + snubber
    y_out = 1 / output_resistance(p) + s * p.c_out
    return p.beta * p.gm_ea * p.gm_pass / (y_gate * y_out + s * p.gm_pass * p.c_comp)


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
