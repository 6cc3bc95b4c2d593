# Regulator model

This page is written by `python3 -m model.report` from the records of `make model-records` on
commit 35a0dad with uncommitted changes, which runs `signoff sim sweeps/model.toml model_records --corner tt,ss_cold,ff_hot`;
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

| Corner | VDD (V) | Load | Model (V) | Transistors (V) | Model less transistors (mV) |
|---|---|---|---|---|---|
| tt | 1.08 | 50 uA | 0.90017 | 0.90016 | +0.02 |
| tt | 1.08 | 2 mA | 0.89741 | 0.89733 | +0.07 |
| tt | 1.20 | 50 uA | 0.90022 | 0.90020 | +0.01 |
| tt | 1.20 | 2 mA | 0.89822 | 0.89815 | +0.07 |
| tt | 1.32 | 50 uA | 0.90024 | 0.90022 | +0.01 |
| tt | 1.32 | 2 mA | 0.89862 | 0.89857 | +0.05 |
| ss_cold | 1.08 | 50 uA | 0.89948 | 0.89946 | +0.01 |
| ss_cold | 1.08 | 2 mA | 0.89679 | 0.89674 | +0.05 |
| ss_cold | 1.20 | 50 uA | 0.89961 | 0.89960 | +0.01 |
| ss_cold | 1.20 | 2 mA | 0.89767 | 0.89762 | +0.05 |
| ss_cold | 1.32 | 50 uA | 0.89971 | 0.89970 | +0.01 |
| ss_cold | 1.32 | 2 mA | 0.89814 | 0.89810 | +0.04 |
| ff_hot | 1.08 | 50 uA | 0.90201 | 0.90196 | +0.04 |
| ff_hot | 1.08 | 2 mA | 0.89884 | 0.89872 | +0.12 |
| ff_hot | 1.20 | 50 uA | 0.90185 | 0.90181 | +0.04 |
| ff_hot | 1.20 | 2 mA | 0.89936 | 0.89927 | +0.09 |
| ff_hot | 1.32 | 50 uA | 0.90171 | 0.90167 | +0.04 |
| ff_hot | 1.32 | 2 mA | 0.89964 | 0.89956 | +0.07 |

The main parameters at 1.08 V and 2 mA (model):

| Corner | GATE (V) | Held gate (V) | Vos (mV) | V0 (V) | A_EA | L | gm (mS) | gds (mS) | T |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.544 | 0.554 | -1.97 | 0.824 | 19.1 | 0.601 | 22.98 | 2.91 | 314 |
| ss_cold | 0.453 | 0.463 | -2.45 | 0.817 | 23.2 | 0.446 | 25.85 | 2.99 | 301 |
| ff_hot | 0.655 | 0.665 | -0.85 | 0.833 | 16.1 | 0.794 | 20.73 | 2.96 | 451 |

## Line and load regulation

The curves are the output-voltage equation at each supply and load, with the block benches rerun
there (model). The circles are the transistors. The slopes from the regulation equations are given
beside the slope of each curve, so the two can be compared. The model bench (`python3 -m
model.bench`) prints the two end-to-end figures of the sign-off rows in mV, from the model and from
the regulation bench's transient, with the model over the transistors: line regulation as VOUT at
1.32 V less VOUT at 1.08 V at 2 mA (line_model_mv, line_tran_mv, line_ratio), and load regulation
as VOUT at 2 mA less VOUT at 50 uA at 1.2 V (load_model_mv, load_tran_mv, load_ratio).

![Line regulation](model_line.png)

| Corner | Load | VOUT at 1.08 V | at 1.20 V | at 1.32 V | Slope of the curve (mV/V) | Equation at 1.08 V (mV/V) | at 1.32 V (mV/V) |
|---|---|---|---|---|---|---|---|
| tt | 50 uA | 0.90017 | 0.90022 | 0.90024 | 0.26 | 0.32 | -0.03 |
| tt | 2 mA | 0.89741 | 0.89822 | 0.89862 | 5.07 | 17.23 | 1.95 |
| ss_cold | 50 uA | 0.89948 | 0.89961 | 0.89971 | 0.99 | 1.22 | 0.64 |
| ss_cold | 2 mA | 0.89679 | 0.89767 | 0.89814 | 5.62 | 18.79 | 2.78 |
| ff_hot | 50 uA | 0.90201 | 0.90185 | 0.90171 | -1.23 | -1.58 | -1.38 |
| ff_hot | 2 mA | 0.89884 | 0.89936 | 0.89964 | 3.34 | 7.54 | 0.61 |

![Load regulation](model_load.png)

| Corner | VDD (V) | VOUT at 50 uA | at 2 mA | Slope of the curve (mV/mA) | Equation at 50 uA (mV/mA) | at 2 mA (mV/mA) |
|---|---|---|---|---|---|---|
| tt | 1.08 | 0.90017 | 0.89741 | -1.419 | -8.884 | -1.089 |
| tt | 1.20 | 0.90022 | 0.89822 | -1.023 | -7.153 | -0.496 |
| tt | 1.32 | 0.90024 | 0.89862 | -0.827 | -5.858 | -0.398 |
| ss_cold | 1.08 | 0.89948 | 0.89679 | -1.377 | -5.709 | -1.106 |
| ss_cold | 1.20 | 0.89961 | 0.89767 | -0.999 | -4.577 | -0.545 |
| ss_cold | 1.32 | 0.89971 | 0.89814 | -0.807 | -3.690 | -0.441 |
| ff_hot | 1.08 | 0.90201 | 0.89884 | -1.625 | -19.251 | -0.743 |
| ff_hot | 1.20 | 0.90185 | 0.89936 | -1.277 | -17.137 | -0.404 |
| ff_hot | 1.32 | 0.90171 | 0.89964 | -1.062 | -15.523 | -0.321 |

The lowest model output over the grid is 0.89741 V at tt (1.08 V, 2 mA), 0.89679 V at ss_cold (1.08 V, 2 mA), 0.89884 V at ff_hot (1.08 V, 2 mA).

## Noise

The model's noise is taken at each corner's own supply, as the noise row is. The transistor figure
is bench/noise.sp on the macro at the typical corner, an estimate from .noise.

![Output noise](model_noise.png)

| Corner | VDD (V) | Load | Model (uVrms) | Transistors, .noise (uVrms) | Model unity-gain frequency (MHz) |
|---|---|---|---|---|---|
| tt | 1.20 | 50 uA | 83.5 | 84.4 | 2.12 |
| tt | 1.20 | 2 mA | 73.1 | 73.5 | 8.17 |
| ss_cold | 1.08 | 50 uA | 70.3 | not run | 2.14 |
| ss_cold | 1.08 | 2 mA | 59.4 | not run | 9.57 |
| ff_hot | 1.32 | 50 uA | 99.7 | not run | 2.22 |
| ff_hot | 1.32 | 2 mA | 92.0 | not run | 6.98 |

At the typical corner, by frequency (nV/sqrt(Hz)):

| Frequency (Hz) | Load | Amplifier at FB | Divider at FB | Model at VOUT | Transistors at VOUT | Model over transistors |
|---|---|---|---|---|---|---|
| 10 | 50 uA | 2774.6 | 218.7 | 3338.5 | 3340.8 | 1.00 |
| 100 | 50 uA | 879.3 | 78.3 | 1058.9 | 1059.6 | 1.00 |
| 1 k | 50 uA | 283.9 | 31.5 | 342.7 | 342.9 | 1.00 |
| 10 k | 50 uA | 106.6 | 18.9 | 129.8 | 129.9 | 1.00 |
| 100 k | 50 uA | 66.6 | 16.7 | 82.4 | 82.4 | 1.00 |
| 1 M | 50 uA | 62.3 | 16.4 | 75.9 | 78.9 | 0.96 |
| 10 | 2 mA | 3759.9 | 218.7 | 4516.1 | 4529.4 | 1.00 |
| 100 | 2 mA | 1189.7 | 78.3 | 1429.6 | 1433.8 | 1.00 |
| 1 k | 2 mA | 378.4 | 31.5 | 455.3 | 456.6 | 1.00 |
| 10 k | 2 mA | 126.4 | 18.9 | 153.2 | 153.6 | 1.00 |
| 100 k | 2 mA | 57.0 | 16.7 | 71.2 | 71.3 | 1.00 |
| 1 M | 2 mA | 44.4 | 16.4 | 56.1 | 56.9 | 0.99 |

At 50 uA the two spectra agree within 0.1 % up to 100 kHz, the model reads -3.9 % at 1 MHz, and the integrated figure differs by -1.1 % (83.5 against 84.4 uVrms). At 2 mA the two spectra agree within 0.3 % up to 100 kHz, the model reads -1.3 % at 1 MHz, and the integrated figure differs by -0.5 % (73.1 against 73.5 uVrms). The model shapes only the amplifier's and the divider's densities, through the
current-buffer loop above. It leaves out the pass array's channel noise, the mirror's pole, the
buffer's pole at CC and any noise that reaches GATE other than through the amplifier's input, so it
is least exact near the loop's unity-gain frequency, where the loop no longer suppresses them.

## Failures

- No run failed, and every model point lies within 5 mV of the transistors.
