# Regulator model

This page is written by `python3 -m model.report` from the records of `make model-records` on
commit e4cb239; edit model/report.py, not this page. Every figure marked "model" comes from the
equations below with parameters from the block benches. Every figure marked "transistors" comes
from ngspice on the whole macro, with ldo_ea, ldo_pass and ldo_div extracted from their layouts
(capacitance only) and ldo_bias and ldo_pg as schematics.

## Equations

The model (model/ldo.py) linearises the loop at the point where VOUT = VREF/beta. The pass bench
finds the gate voltage that carries the load and the divider current there, and the amplifier bench
finds the input offset Vos that holds GATE at that voltage, with the sense current that the pass
delivers fed into ISNS. The loop gain then only moves the gate from that point.

| Quantity | Equation |
|---|---|
| Adaptive loop | L = gm_sense r_sense |
| Amplifier gain in the loop | A = A_EA/(1 - L) |
| Output resistance | R_out = 1/(gds + 1/R_div) |
| Loop gain | T = beta A gm R_out |
| Output voltage | VOUT = (VREF + Vos T/(1 + T))/beta |
| Load regulation | dVOUT/dIload = -R_out/(1 + T) |
| Gate tracking of VDD | k = (a_dd - L)/(1 - L) |
| Line regulation | dVOUT/dVDD = R_out (gds + gm (1 - k))/(1 + T) |
| Loop gain against frequency | two-stage Miller: R1 = A/gm_EA with C1 at GATE, R_out with C2 at VOUT, Cc between |
| Output noise | v_out = abs(T/(1 + T))/beta sqrt(v_EA^2 + v_div^2) |

The familiar form VOUT = (VREF + Vos)/beta x T/(1 + T) is not used. With Vos taken at the operating
gate voltage, the 5T's systematic offset already is the finite-gain error, and multiplying VREF by
T/(1 + T) as well counts it twice. With the same parameters at 1.08 V and 2 mA that form would read
below the transistors by 4.1 mV at tt, by 3.7 mV at ss_cold, by 4.7 mV at ff_hot.

| Deck | Block | Parameters |
|---|---|---|
| bench/model_div.sp | ldo_div | beta, the 97 % tap, R_div, v_div at FB (.noise) |
| bench/model_pass.sp | ldo_pass, ISNS into a copy of the sense diode | GATE, gm, gds, sense current and gm_sense at the load |
| bench/model_pass_ac.sp | ldo_pass with the bench's 20 pF | C1, Cc (with Cgd) and C2 at 1 MHz |
| bench/model_ea.sp | ldo_ea with ldo_bias and ldo_pg | Vos, A_EA, gm_EA (GATE held), r_sense, a_dd from FB sweeps |
| bench/model_ea_noise.sp | ldo_ea with ldo_bias and ldo_pg | v_EA, input-referred at FB (.noise) |

## Agreement with the transistors

The sign-off row compares the model with the regulation bench's transient at 1.08 V and 2 mA. The
records repeat that comparison at every supply and load of the output row.

| Corner | VDD (V) | Load | Model (V) | Transistors (V) | Model less transistors (mV) |
|---|---|---|---|---|---|
| tt | 1.08 | 50 uA | 0.89935 | 0.89935 | +0.00 |
| tt | 1.08 | 2 mA | 0.89527 | 0.89527 | +0.00 |
| tt | 1.20 | 50 uA | 0.89955 | 0.89955 | +0.00 |
| tt | 1.20 | 2 mA | 0.89630 | 0.89630 | +0.00 |
| tt | 1.32 | 50 uA | 0.89970 | 0.89970 | +0.00 |
| tt | 1.32 | 2 mA | 0.89690 | 0.89690 | +0.00 |
| ss_cold | 1.08 | 50 uA | 0.89808 | 0.89808 | +0.00 |
| ss_cold | 1.08 | 2 mA | 0.89461 | 0.89461 | +0.00 |
| ss_cold | 1.20 | 50 uA | 0.89842 | 0.89842 | +0.00 |
| ss_cold | 1.20 | 2 mA | 0.89572 | 0.89572 | +0.00 |
| ss_cold | 1.32 | 50 uA | 0.89868 | 0.89868 | +0.00 |
| ss_cold | 1.32 | 2 mA | 0.89639 | 0.89639 | +0.00 |
| ff_hot | 1.08 | 50 uA | 0.90060 | 0.90060 | -0.00 |
| ff_hot | 1.08 | 2 mA | 0.89573 | 0.89573 | +0.00 |
| ff_hot | 1.20 | 50 uA | 0.90068 | 0.90068 | -0.00 |
| ff_hot | 1.20 | 2 mA | 0.89668 | 0.89668 | -0.00 |
| ff_hot | 1.32 | 50 uA | 0.90073 | 0.90073 | -0.00 |
| ff_hot | 1.32 | 2 mA | 0.89720 | 0.89720 | -0.00 |

The main parameters at 1.08 V and 2 mA (model):

| Corner | Vos (mV) | A_EA | L | gm (mS) | gds (mS) | T (dB) | GATE (V) |
|---|---|---|---|---|---|---|---|
| tt | -3.96 | 23.7 | 0.292 | 22.98 | 2.91 | 46.8 | 0.544 |
| ss_cold | -4.51 | 24.9 | 0.269 | 25.85 | 2.99 | 47.8 | 0.453 |
| ff_hot | -3.58 | 22.7 | 0.306 | 20.73 | 2.96 | 45.6 | 0.655 |

## Line and load regulation

The curves are the output-voltage equation at each supply and load, with the block benches rerun
there (model). The circles are the transistors. The slopes from the regulation equations are given
beside the slope of each curve, so the two can be compared.

![Line regulation](model_line.png)

| Corner | Load | VOUT at 1.08 V | at 1.20 V | at 1.32 V | Slope of the curve (mV/V) | Equation at 1.08 V (mV/V) | at 1.32 V (mV/V) |
|---|---|---|---|---|---|---|---|
| tt | 50 uA | 0.89935 | 0.89955 | 0.89970 | 1.46 | 1.63 | 0.83 |
| tt | 2 mA | 0.89527 | 0.89630 | 0.89690 | 6.77 | 14.88 | 3.65 |
| ss_cold | 50 uA | 0.89808 | 0.89842 | 0.89868 | 2.52 | 2.82 | 1.72 |
| ss_cold | 2 mA | 0.89461 | 0.89572 | 0.89639 | 7.42 | 14.89 | 4.24 |
| ff_hot | 50 uA | 0.90060 | 0.90068 | 0.90073 | 0.53 | 0.48 | -0.03 |
| ff_hot | 2 mA | 0.89573 | 0.89668 | 0.89720 | 6.14 | 13.74 | 3.08 |

![Load regulation](model_load.png)

| Corner | VDD (V) | VOUT at 50 uA | at 2 mA | Slope of the curve (mV/mA) | Equation at 50 uA (mV/mA) | at 2 mA (mV/mA) |
|---|---|---|---|---|---|---|
| tt | 1.08 | 0.89935 | 0.89527 | -2.093 | -15.894 | -1.554 |
| tt | 1.20 | 0.89955 | 0.89630 | -1.666 | -14.057 | -1.025 |
| tt | 1.32 | 0.89970 | 0.89690 | -1.439 | -12.568 | -0.851 |
| ss_cold | 1.08 | 0.89808 | 0.89461 | -1.777 | -11.347 | -1.357 |
| ss_cold | 1.20 | 0.89842 | 0.89572 | -1.383 | -9.920 | -0.911 |
| ss_cold | 1.32 | 0.89868 | 0.89639 | -1.175 | -8.808 | -0.743 |
| ff_hot | 1.08 | 0.90060 | 0.89573 | -2.501 | -22.249 | -1.757 |
| ff_hot | 1.20 | 0.90068 | 0.89668 | -2.053 | -20.604 | -1.210 |
| ff_hot | 1.32 | 0.90073 | 0.89720 | -1.810 | -19.083 | -1.027 |

The lowest model output over the grid is 0.89527 V at tt (1.08 V, 2 mA), 0.89461 V at ss_cold (1.08 V, 2 mA), 0.89573 V at ff_hot (1.08 V, 2 mA).

## Noise

The model's noise is taken at each corner's own supply, as the noise row is. The transistor figure
is bench/noise.sp on the macro at the typical corner, an estimate from .noise.

![Output noise](model_noise.png)

| Corner | VDD (V) | Load | Model (uVrms) | Transistors, .noise (uVrms) | Model unity-gain frequency (MHz) |
|---|---|---|---|---|---|
| tt | 1.20 | 50 uA | 97.2 | 99.0 | 1.87 |
| tt | 1.20 | 2 mA | 72.7 | 73.0 | 6.39 |
| ss_cold | 1.08 | 50 uA | 84.6 | not run | 1.76 |
| ss_cold | 1.08 | 2 mA | 62.3 | not run | 6.52 |
| ff_hot | 1.32 | 50 uA | 112.2 | not run | 2.01 |
| ff_hot | 1.32 | 2 mA | 86.6 | not run | 5.99 |

At the typical corner, by frequency (nV/sqrt(Hz)):

| Frequency (Hz) | Load | Amplifier at FB | Divider at FB | Model at VOUT | Transistors at VOUT | Model over transistors |
|---|---|---|---|---|---|---|
| 10 | 50 uA | 2721.6 | 218.7 | 3273.9 | 3279.8 | 1.00 |
| 100 | 50 uA | 863.6 | 78.3 | 1039.8 | 1041.7 | 1.00 |
| 1 k | 50 uA | 282.4 | 31.5 | 340.7 | 341.3 | 1.00 |
| 10 k | 50 uA | 114.6 | 18.9 | 139.2 | 139.4 | 1.00 |
| 100 k | 50 uA | 80.4 | 16.7 | 98.4 | 98.5 | 1.00 |
| 1 M | 50 uA | 76.7 | 16.4 | 87.1 | 92.2 | 0.95 |
| 10 | 2 mA | 3354.1 | 218.7 | 4027.2 | 4035.6 | 1.00 |
| 100 | 2 mA | 1061.6 | 78.3 | 1275.3 | 1278.0 | 1.00 |
| 1 k | 2 mA | 338.5 | 31.5 | 407.4 | 408.2 | 1.00 |
| 10 k | 2 mA | 115.7 | 18.9 | 140.4 | 140.7 | 1.00 |
| 100 k | 2 mA | 57.0 | 16.7 | 71.2 | 71.3 | 1.00 |
| 1 M | 2 mA | 47.4 | 16.4 | 59.4 | 60.2 | 0.99 |

At 50 uA the two spectra agree within 0.2 % up to 100 kHz, the model reads -5.5 % at 1 MHz, and the integrated figure differs by -1.7 % (97.2 against 99.0 uVrms). At 2 mA the two spectra agree within 0.2 % up to 100 kHz, the model reads -1.3 % at 1 MHz, and the integrated figure differs by -0.4 % (72.7 against 73.0 uVrms). The model shapes only the amplifier's and the divider's densities, with a loop of two
poles and a zero. It leaves out the pass array's channel noise, the mirror pole of the amplifier and
any noise that reaches GATE other than through the amplifier's input, so it is least exact near the
loop's unity-gain frequency, where the loop no longer suppresses them.

## Failures

- No run failed, and every model point lies within 5 mV of the transistors.
