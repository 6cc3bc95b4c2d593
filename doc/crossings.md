# Crossings of the specification's ranges

The three sign-off corners leave out some crossings of the process, supply, temperature and passive
ranges. The shortest bench of each block was run once at six more corners, outside CI, with
`make crossings`. That target runs the reg, loop, step and start benches through
`sweeps/crossings.toml`, which adds the six corners to the sign-off configuration, with no
mismatch samples. The figures below come from the schematic (no layout is extracted yet), and each
row is taken over the loads and supplies that its sign-off row names.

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
| VOUT over line and load | 0.890 to 0.927 V | 0.8951 V | ss_hot, 2 mA, 1.08 V |
| PG over VDD | at least 0.9 | 0.99997 | ff_hot_low, 50 uA |
| Phase margin | at least 45 degrees | 58.7 degrees | ff_cold_low, 2 mA |
| Full-load over light-load unity-gain frequency | at least 3 | 2.97 | ff_hot_low, 2 mA |
| Undershoot, 50 uA to 2 mA in 1 us | at most 100 mV | 57.5 mV | ff_hot_wcs |
| Bias start | at most 1.28 us | 0.337 us | ss_cold_bcs |

Every block works at every crossing. The bandwidth ratio misses 3 by 1 % at ff_hot_low, where the
bias current is highest and the input pair is furthest into strong inversion. It stands in
signoff/pending with the attempts made on it (doc/failures.md).
