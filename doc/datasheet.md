# Kreslo datasheet

Kreslo is a capacitor-less low-dropout regulator hard macro on IHP SG13G2. It supplies 0.90 V to the
ring oscillator and dividers of a clock PLL from the 1.08 to 1.32 V core supply, at loads of 50 uA
to 2 mA, and needs no external capacitor. A wake-up sequencer in SystemVerilog brings it up from
power-down and raises READY once the output is good.

The regulator is a PMOS pass device driven by a five-transistor NMOS-input error amplifier with
current-buffer compensation: Cc runs from VOUT into the source of a common-gate device inside the
amplifier, so no capacitor ties the pass's gate to the output, and above the loop's bandwidth the
gate follows the supply and the output rejects supply ripple. The amplifier is biased adaptively: a sense finger of 1/400 of the pass's
width copies the pass current (1/310 to 1/320 of it at 2 mA and 1.08 V, where the pass has only 0.18 V
across it), and the copy is mirrored into the amplifier's tail, so the loop's unity-gain frequency rises with the load and follows the
output pole. The loop is stable at 50 uA and fast at 2 mA with only 20 pF of on-chip capacitance on VOUT.

## Blocks

| Block | Function |
|---|---|
| ldo_bias | Beta-multiplier bias on an rppd resistor, with a start-up branch and a power-down header |
| ldo_ea | Error amplifier with a split-length input pair that doubles as the current buffer, the adaptive tail and a soft start on its reference input |
| ldo_pass | 480 um PMOS pass, 1.2 um sense finger, gate clamp, 1.2 pF compensation capacitor and gate snubber |
| ldo_div | rhigh divider, FB at 5/6 of VOUT and a power-good tap at 97 % of 0.90 V |
| ldo_pg | Power-good comparator and inverter |
| kreslo_seq | Wake-up sequencer, clocked at 50 MHz through one clock gate |

## Pins

The analog macro is `kreslo_ldo`. The sequencer `kreslo_seq` is placed beside it in the digital
domain and drives EN_BIAS and CLAMP_N through standard cells.

| Pin | Block | Use | Direction | Description |
|---|---|---|---|---|
| VDD | kreslo_ldo | POWER | INOUT | Core supply, 1.08 to 1.32 V |
| VSS | kreslo_ldo | GROUND | INOUT | Ground |
| VREF | kreslo_ldo | ANALOG | INPUT | 0.75 V reference, up to 1 kOhm source impedance |
| EN_BIAS | kreslo_ldo | SIGNAL | INPUT | Bias enable from bias_en, active high |
| CLAMP_N | kreslo_ldo | SIGNAL | INPUT | Gate clamp from clamp_n, low holds the pass off |
| VOUT | kreslo_ldo | POWER | OUTPUT | Regulated 0.90 V output |
| PG | kreslo_ldo | SIGNAL | OUTPUT | Power-good, high while VOUT is above 0.873 V |
| clk | kreslo_seq | SIGNAL | INPUT | 50 MHz clock |
| rst_n | kreslo_seq | SIGNAL | INPUT | Reset, asserted low asynchronously, released synchronously |
| en | kreslo_seq | SIGNAL | INPUT | Regulator enable, asynchronous |
| pg | kreslo_seq | SIGNAL | INPUT | Power-good from PG, asynchronous |
| bias_en | kreslo_seq | SIGNAL | OUTPUT | To EN_BIAS |
| clamp_n | kreslo_seq | SIGNAL | OUTPUT | To CLAMP_N |
| ready | kreslo_seq | SIGNAL | OUTPUT | Output in regulation |
| timeout | kreslo_seq | SIGNAL | OUTPUT | READY not reached 200 cycles after clamp release, 5.34 us after en, so the wake-up has missed its 5 us limit |

The drawn blocks have LEF abstracts of their own with the pins of each block (build/lef/, written by
`make lef`).

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Load current | 0.05 | | 2 | mA |
| Load capacitance on VOUT (on chip) | | 20 | | pF |
| Reference VREF | | 0.75 | | V |
| Clock frequency | | 50 | | MHz |

The loop was simulated with 20 pF of cap_cmim on VOUT. A much larger load capacitance moves the
output pole down and costs phase margin at light load, so check the loop bench with your own load
before you change it.

## Electrical characteristics

Minimum and maximum are taken over the three sign-off corners: tt (1.2 V, 27 C), ss_cold (slow
devices and high resistance and capacitance, 1.08 V, -40 C) and ff_hot (fast devices and low
resistance and capacitance, 1.32 V, 105 C). Typical is the tt corner. Where a row sweeps the supply,
every corner is also run at 1.08, 1.2 and 1.32 V. ldo_ea, ldo_pass and ldo_div are simulated from
their extracted layouts (Magic, capacitance only) and ldo_bias and ldo_pg as schematics with
estimated wire loads, and "extracted" in the last column means this mix. The figures come from `signoff run signoff/kreslo.toml` in `make test` at
revision 3541e71 (.ci/run on a clean clone, SIGNOFF PASS), from its rows and from the bench outputs
of the same run.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Output voltage | 50 uA, VDD 1.08 to 1.32 V | 0.8995 | 0.9002 | 0.9020 | V | 0.873 to 0.927 | extracted |
| Output voltage | 2 mA, VDD 1.08 to 1.32 V | 0.8967 | 0.8982 | 0.8996 | V | 0.873 to 0.927 | extracted |
| Output voltage | 2 mA, 1.08 V, slow devices, 105 C | 0.8948 |  |  | V | 0.873 to 0.927 | extracted |
| Output voltage, mismatch | 30 samples, ss_cold, 1.08 V, 50 uA | 0.8943 | 0.8989 | 0.9036 | V | 0.865 to 0.935 | extracted |
| Output voltage, mismatch | 30 samples, ss_cold, 1.08 V, 2 mA | 0.8921 | 0.8961 | 0.9016 | V | 0.865 to 0.935 | extracted |
| Output sigma, mismatch | 30 samples, ss_cold, 1.08 V, 50 uA and 2 mA | 2.58 |  | 2.74 | mV | at most 10 | extracted |
| Line regulation | VOUT at 1.32 V less VOUT at 1.08 V, 2 mA | 0.85 | 1.24 | 1.36 | mV |  | extracted |
| Load regulation | VOUT at 2 mA less VOUT at 50 uA, 1.2 V | -2.54 | -2.05 | -1.99 | mV |  | extracted |
| Dropout | 2 mA, ss_cold, output 1 % below its value at 1.2 V |  |  | 125.9 | mV | at most 150 | extracted |
| Phase margin | 50 uA | 56.7 | 64.4 | 71.5 | deg | at least 45 | extracted |
| Phase margin | 2 mA | 61.9 | 67.8 | 72.1 | deg | at least 45 | extracted |
| Unity-gain frequency | 50 uA | 2.27 | 2.27 | 2.39 | MHz |  | extracted |
| Unity-gain frequency | 2 mA | 7.72 | 8.89 | 9.94 | MHz |  | extracted |
| Full-load over light-load unity-gain frequency |  | 3.24 | 3.92 | 4.39 |  | at least 3 | extracted |
| Undershoot | 50 uA to 2 mA in 1 us | 36.3 | 56.3 | 81.2 | mV | at most 100 | extracted |
| Overshoot | 2 mA to 50 uA in 1 us | 54.9 | 73.3 | 94.2 | mV |  | extracted |
| Ground current | 50 uA |  | 19.3 |  | uA | at most 40 (30, project row) | extracted |
| Ground current | 2 mA |  | 50.5 |  | uA | at most 100 | extracted |
| Ground current, operating point | 50 uA | 13.6 | 19.3 | 29.3 | uA |  | extracted |
| Ground current, operating point | 2 mA | 45.9 | 50.5 | 60.8 | uA |  | extracted |
| Power-down supply current | ff_hot, clock running |  |  | 4.77 | uA | at most 5 | extracted, with the routed sequencer at transistor level |
| Supply rejection at 100 kHz | 50 uA | 40.2 | 40.5 | 40.9 | dB | at least 25 (stretch) | extracted |
| Supply rejection at 100 kHz | 2 mA | 33.8 | 44.8 | 46.5 | dB | at least 25 (stretch) | extracted |
| Supply rejection at 1 MHz | 50 uA | 20.5 | 20.5 | 20.8 | dB | at least 20 | extracted |
| Supply rejection at 1 MHz | 2 mA | 25.9 | 28.1 | 28.1 | dB | at least 20 | extracted |
| Least supply rejection, 1 kHz to 20 MHz | 50 uA | 9.7 | 12.4 | 12.4 | dB | at least 6 | extracted |
| Least supply rejection, 1 kHz to 20 MHz | 2 mA | 7.6 | 9.0 | 9.2 | dB | at least 6 | extracted |
| Least supply rejection, 20 to 100 MHz | 50 uA | 11.9 | 14.4 | 17.2 | dB | at least 0 | extracted |
| Least supply rejection, 20 to 100 MHz | 2 mA | 2.5 | 2.5 | 2.6 | dB | at least 0 | extracted |
| Output noise, 10 Hz to 1 MHz | 50 uA, estimate from .noise | 71.1 | 84.4 | 100.7 | uVrms | at most 60 (stretch, missed) | extracted |
| Output noise, 10 Hz to 1 MHz | 2 mA, estimate from .noise | 59.6 | 73.5 | 92.6 | uVrms | at most 60 (stretch, missed) | extracted |
| Wake-up, en to READY with VOUT within 2 % | 2 mA | 2.98 | 3.46 | 4.30 | us | at most 5 | extracted, with the sequencer's RTL |
| Wake-up over 100 mismatch samples, ss_cold | 2 mA | 3.98 | 4.29 | 4.70 | us | at most 5 | extracted, with the sequencer's RTL (typical is the mean) |
| Bias start-up to within 5 % |  | 0.05 | 0.05 | 0.33 | us | at most 1.28 | extracted |
| Output from READY on, through wake-up | 50 uA and 2 mA | 0.8965 |  | 0.9049 | V | 0.882 to 0.918 | extracted, with the sequencer's RTL |
| Peak output after clamp release | 50 uA and 2 mA |  |  | 0.9049 | V | at most 0.927 | extracted, with the sequencer's RTL |

Line and load regulation are differences of the output voltage rows above: at 2 mA the output
rises by about 1 mV from 1.08 to 1.32 V and falls by about 2 mV from 50 uA to 2 mA. The unity-gain
frequency, overshoot and operating-point ground current rows come from the loop and step benches'
output in the same run. The ground current, power-down current, dropout and slow-hot rows are
specified at one corner each, so they have a single figure, given as the worst case where the
corner is an extreme. Rejection at 1 MHz at 50 uA has only 0.5 dB of margin at tt, and at the
crossings of 105 C with 1.08 V it falls below 20 dB (doc/crossings.md).

The regulator's behaviour over the whole range of line and load, and its noise spectrum, are
given by the Python model ([model.md](model.md)). At 1.08 V and 2 mA it agrees with the
transistors on the output voltage within 0.121 mV at every corner (model bench in the same run,
limit 5 mV), and on line and load regulation within 5.5 % and 2.5 % (project rows, within 10 %). The two curves below are from the model (`make model-records`), with the transistors' figures as
circles.

![Line regulation, model](model_line.png)

*Output voltage against supply at 50 uA and 2 mA, three corners (model).*

![Load regulation, model](model_load.png)

*Output voltage against load at 1.08, 1.2 and 1.32 V, three corners (model).*

![VOUT over line and load](plot_vout.png)

*Output voltage against supply at 50 uA and 2 mA, three corners (reg bench, `make plots`).*

![Loop gain](plot_loop.png)

*Loop gain and phase at 50 uA (dashed) and 2 mA (solid), three corners (loop bench, `make plots`).*

![Load step](plot_step.png)

*Load step from 50 uA to 2 mA and back with 1 us edges, three corners (step bench, `make plots`).*

![Supply rejection](plot_psrr.png)

*Supply rejection from 1 kHz to 100 MHz at 50 uA (dashed) and 2 mA (solid), three corners (psrr
bench, `make plots`). The ripple is taken at the macro's VDD pin. Above 20 MHz at 2 mA the pass's
gds against the 20 pF load sets the floor of about 2.5 dB.*

## Wake-up and power-down

The sequencer runs from the 50 MHz clock and steps through five states. Each step below is in
clock cycles of 20 ns.

| State | Outputs | Leaves when |
|---|---|---|
| OFF | bias_en, clamp_n, ready low | en is seen high after its two-flop synchroniser |
| SETTLE | bias_en high | 64 cycles have passed, which covers the bias start-up at every corner |
| RELEASE | clamp_n high | one cycle later |
| WAIT_PG | clamp_n high | pg has been seen high for 4 cycles after its synchroniser |
| READY | ready high | pg is seen low for 128 cycles, which returns to WAIT_PG |

After clamp release the error amplifier's reference input is ramped from a copy of the bias
current, and it is snapped to VREF once PG rises. The output therefore rises without overshoot,
and READY rises with VOUT already inside 2 % of 0.90 V. TIMEOUT is set if READY has not risen
200 cycles after RELEASE, and stays set until en falls. That is 267 cycles after en, or 269 on the
first wake-up after reset, whose reset release takes two clocked cycles: 5.34 us at 50 MHz, beyond
the 5 us wake-up limit (seq bench). A wake-up that meets the limit therefore never raises TIMEOUT,
even with the clock up to 6 % fast. READY can still follow a late pg. en falling in any state
clamps the pass gate and returns the sequencer to OFF one cycle after its synchroniser. Wait for
READY before you start the PLL, and treat TIMEOUT as a fault: the wake-up has missed its limit.

Clamp release to power-good is the soft start's ramp, and it spreads with mismatch of the bias
current and the ramp mirror. Over 100 mismatch samples at ss_cold and 2 mA it takes 2.48 to
3.21 us (mean 2.80 us, sigma 0.17 us), and the wake-up 3.98 to 4.70 us, with no TIMEOUT in any
sample (wakeup bench, `signoff sim signoff/kreslo.toml wakeup --corner ss_cold --at iload=2e-3
--samples 100`, drawn blocks extracted, with the sequencer's RTL).

In power-down (en low) the bias is off, the clamp holds the pass gate at VDD, PG is held low and
no flop of the sequencer is clocked, because the clock gate's enable is low. The power-down
current above includes the routed sequencer, the flow's netlist of 137 cells written at transistor
level, with the clock running. At ff_hot the sequencer draws 2.52 uA of it, mostly the leakage of
its 23 flops and the clock gate's load on the running clock, and the pass device's leakage most of
the rest.

![Wake-up](plot_wakeup.png)

*Wake-up at 2 mA with the sequencer's RTL in the loop, three corners (wakeup bench, `make plots`).
The grey band is VOUT within 2 % of 0.90 V.*

## Layout

ldo_ea, ldo_pass and ldo_div are drawn from the kit's PCells and pass the kit's DRC deck and LVS
on their own (`signoff run signoff/CELL.toml`). ldo_bias and ldo_pg are not drawn yet. The
sequencer is placed and routed by the kit's stock OpenROAD flow (`make flow`) at 30 % core
utilisation, with 137 cells in 2088 um2, no violation left after detailed routing, and a worst
slack of 14.61 ns for setup and 0.132 ns for hold over the slow and fast corners with a 5 % derate
(flow bench in the same run as the electrical table). The flow maps for area and adds no port
buffers and no hold delay cells, because every cell leaks in power-down.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| ldo_ea | 33.1 | 91.2 | 3013 |
| ldo_pass | 108.7 | 46.9 | 5093 |
| ldo_div | 242.3 | 7.7 | 1865 |
| kreslo_seq | 117.3 | 117.3 | 13759 |

The pass device's VDD and VOUT straps add 0.37 and 0.26 ohm between the pins and the farthest
finger. Route VDD and VOUT to the ldo_pass pins on wide metal, because each ohm in series with
either drops 2 mV at 2 mA.

![ldo_ea](layout_ldo_ea.png)
![ldo_pass](layout_ldo_pass.png)
![ldo_div](layout_ldo_div.png)

## Limitations

- Output noise misses its 60 uVrms stretch goal by up to 41 uVrms (100.7 uVrms at ff_hot and
  50 uA). The amplifier's PMOS mirror carries 55 to 67 % of the noise power: it must carry the
  full-load tail at 1.08 V, so it sits in weak inversion, and at 50 uA its gm is above the pair's.
- At the crossings of 105 C with 1.08 V the rejection at 1 MHz falls to 16.9 to 19.7 dB, and at
  slow devices, 105 C and 1.08 V the rejection at 100 kHz is 20.7 dB at 2 mA. At fast devices,
  105 C and 1.08 V the full-load bandwidth gain is 2.99999 against its goal of 3
  (doc/crossings.md). The loop stays stable there.
- The adaptive loop gain is 0.45 to 0.79 at 2 mA, above the design's budget of 0.5 at tt and
  ff_hot, though below one (doc/failures.md).
- Offsets are untrimmed. The output sigma from mismatch is 2.7 mV.

## Plots

The plots in this datasheet are generated files. `make plots` (doc/plots.py) writes the curves of
the reg, loop, step, wakeup and psrr benches at the three corners, `make model-records`
(model/plots.py) writes the model's line and load regulation, and `make png` writes the layout
pictures. The plots were made at revision 35a0dad with the drawn blocks extracted.
