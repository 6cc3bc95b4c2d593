# Crossings of the specification's ranges

The three sign-off corners leave out some crossings of the process, supply, temperature and passive
ranges. The shortest bench of each block, and the wake-up bench for the soft start, were run once at
six more corners, outside CI, with `make crossings`. That target runs the reg, loop, step, start and
wakeup benches through `sweeps/crossings.toml`, which adds the six corners to the sign-off
configuration, with no mismatch samples. ldo_ea, ldo_pass and ldo_div are simulated from their
extracted layouts and ldo_bias and ldo_pg as schematics, and each row is taken over the loads and
supplies that its sign-off row names.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 105 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ff_cold_low | ff | 1.08 V | -40 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |
| tt_hot_high | tt | 1.32 V | 105 C | typ |

| Figure | Bar | Worst | Where |
|---|---|---|---|
| VOUT over line and load | 0.890 to 0.927 V | 0.8948 V | ss_hot, 2 mA, 1.08 V |
| PG over VDD | at least 0.9 | 0.99997 | ff_hot_low, 2 mA |
| Phase margin | at least 45 degrees | 58.8 degrees | ff_hot_low, 50 uA |
| Full-load over light-load unity-gain frequency | at least 3 | 2.99999 | ff_hot_low, 2 mA |
| Undershoot, 50 uA to 2 mA in 1 us | at most 100 mV | 84.6 mV | ff_hot_low |
| Bias start | at most 1.28 us | 0.340 us | ss_cold_bcs |
| Wake-up at 2 mA | at most 5 us | 3.94 us | ss_hot |
| VOUT from READY on | 0.882 to 0.918 V | 0.8942 to 0.9048 V | ss_hot, 2 mA, and ff_hot_low, 50 uA |
| Peak after clamp release | at most 0.927 V | 0.9048 V | ff_hot_low, 50 uA |
| Supply rejection at 100 kHz | at least 25 dB (stretch) | 20.7 dB | ss_hot, 2 mA |
| Supply rejection at 1 MHz | at least 20 dB | 16.9 dB | ss_hot, 50 uA and 2 mA |
| Least supply rejection, 1 kHz to 20 MHz | at least 6 dB | 6.1 dB | ss_hot, 2 mA |
| Least supply rejection, 20 to 100 MHz | at least 0 dB | 1.95 dB | ss_hot, 2 mA |

The figures come from `make crossings` at revision 439c64f, with the three drawn blocks extracted.
Every block works at every crossing, and TIMEOUT stays low in every wake-up. Three rows miss at
the crossings:

- The bandwidth ratio reads 2.99999 at ff_hot_low, against 3. The current-buffer compensation
  raised it from 2.88, and a 26 um Cc gave 3.07 on the schematic but left only 6.46 dB of the
  6 dB rejection band at ss_cold and 2 mA, so Cc stays at 28 um.
- Rejection at 1 MHz falls to 16.9 dB at ss_hot at both loads, and to 18.2 to 19.7 dB at 50 uA
  at the other three crossings at 105 C (ff_hot_low, ff_hot_wcs, tt_hot_high). The light-load
  bandwidth falls at 105 C, to 1.63 MHz at ss_hot, and a smaller Cc raised the bandwidth but not
  the 1 MHz figure on the schematic.
- Rejection at 100 kHz is 20.7 dB at ss_hot and 2 mA, where XCG is in triode at 1.08 V and the
  loop gain falls (design review, B2).

Each stands in signoff/pending.
