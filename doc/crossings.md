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
| VOUT over line and load | 0.890 to 0.927 V | 0.8933 V | ss_hot, 2 mA, 1.08 V |
| PG over VDD | at least 0.9 | 0.99997 | ff_hot_low, 2 mA |
| Phase margin | at least 45 degrees | 62.9 degrees | ff_cold_low, 2 mA |
| Full-load over light-load unity-gain frequency | at least 3 | 2.88 | ff_hot_low, 2 mA |
| Undershoot, 50 uA to 2 mA in 1 us | at most 100 mV | 59.3 mV | ff_hot_wcs |
| Bias start | at most 1.28 us | 0.339 us | ss_cold_bcs |
| Wake-up at 2 mA | at most 5 us | 3.78 us | ss_hot |
| VOUT from READY on | 0.882 to 0.918 V | 0.8888 to 0.9011 V | ss_hot and ff_hot_low, 50 uA |
| Peak after clamp release | at most 0.927 V | 0.9011 V | ff_hot_low, 50 uA |

Every block works at every crossing, and TIMEOUT stays low in every wake-up. The bandwidth ratio
misses 3 at ff_hot_low (2.88) and at ss_hot (2.99). Sizing the pass and pair for dropout lowered
it from 2.97 at ff_hot_low. It stands in signoff/pending with the attempts made on it
(doc/failures.md).
