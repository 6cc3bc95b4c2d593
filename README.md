# Kreslo

Kreslo is a capacitor-less low-dropout regulator hard macro on IHP SG13G2 for the supply of a clock
PLL's ring oscillator and dividers. It holds a 0.90 V rail within 3 % from a 1.08 to 1.32 V core
supply at loads of 50 uA to 2 mA, with no pin for an external capacitor. It has a power-down state
and a sequenced wake-up that raises READY once the output is good.

The loop stays stable from light to full load without a large capacitor because the error
amplifier is biased adaptively. A 1/N sense copy of the pass current is mirrored into the amplifier's
tail, so the loop's unity-gain frequency follows the output pole as the load grows.

```
          VDD ──────────────┬───────────────┬──────────────────────┐
                     ┌──────┴─────┐   ┌─────┴──────────────┐       │
  bias_en ──────────►│ ldo_bias   │IB │ ldo_ea  5T NMOS in │ GATE  │
  (from kreslo_seq)  │ beta mult. ├──►│ + adaptive mirror  ├──┬────┤ ldo_pass: pass array,
                     │ + start-up │   │ FB(+) VREF(-)  ISNS│  │    │ 1/N sense, gate clamp, Cc
                     └─────┬──────┘   └──▲──────▲──────▲───┘  │    ├──► VOUT ──┬── 20 pF + Iload
                           │IB           │ FB   │ VREF │ ISNS └────┘           │   (bench)
                     ┌─────▼──────┐      │      │      └──── sense drain       │
  PG ◄───────────────┤ ldo_pg     │◄─────┼──────┘  ┌─────────────────┐        │
  (to kreslo_seq)    │ 5T + inv.  │ PGTAP└─────────┤ ldo_div (rhigh) │◄───────┘
                     └────────────┘ (97 %)    FB   │ 11 : 2 : 65 units│
  clamp_n ──────────────────────────────────────► ldo_pass (clamp PMOS)       VSS
  kreslo_seq (SystemVerilog): clk rst_n en pg ─► bias_en clamp_n ready timeout
```

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | Builds the sequencer, simulates the macro at the typical corner and prints the table |
| `make test` | The CI check: builds everything from source and runs `signoff run` on each configuration in signoff/ |

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool installed on the design machines. signoff judges every
figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI
prints, with the reason for each item.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the macro wrappers |
| rtl/ | The wake-up sequencer in SystemVerilog |
| bench/ | ngspice testbenches, one a figure group |
| scripts/, mk/ | The sequencer's synthesis and netlisting |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| doc/ | The design review and the design failures |
| tests/ | Planted faults and test inputs |
