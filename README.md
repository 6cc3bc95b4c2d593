# Kreslo

Kreslo is a capacitor-less low-dropout regulator hard macro on IHP SG13G2 for the supply of a clock
PLL's ring oscillator and dividers. It holds a 0.90 V rail within 3 % from a 1.08 to 1.32 V core
supply at loads of 50 uA to 2 mA, with no pin for an external capacitor. It has a power-down state
and a sequenced wake-up that raises READY once the output is good.

The loop stays stable from light to full load without a large capacitor because the error
amplifier is biased adaptively. A 1/N sense copy of the pass current is mirrored into the amplifier's
tail, so the loop's unity-gain frequency follows the output pole as the load grows. The loop is
compensated through a current buffer rather than a Miller capacitor: Cc runs from VOUT into the
source of a common-gate device in the amplifier, so no capacitor ties the pass's gate to the output
and the gate follows the supply above the loop's bandwidth (doc/compensation.md).

To integrate the macro, read the [datasheet](doc/datasheet.md): pins, operating conditions, the
electrical table over the corners, the wake-up sequence and the layout.

```
          VDD ──────────────┬───────────────┬──────────────────────┐
                     ┌──────┴─────┐   ┌─────┴──────────────┐       │
  bias_en ──────────►│ ldo_bias   │IB │ ldo_ea  5T NMOS in │GATE,CC│
  (from kreslo_seq)  │ beta mult. ├──►│ + adaptive mirror  ├──┬────┤ ldo_pass: pass array,
                     │ + start-up │   │ FB(+) VREF(-)  ISNS│  │    │ 1/N sense, gate clamp, Cc, snubber
                     └─────┬──────┘   └──▲──────▲──────▲───┘  │    ├──► VOUT ──┬── 20 pF + Iload
                           │IB           │ FB   │ VREF │ ISNS └────┘           │   (bench)
                     ┌─────▼──────┐      │      │      └──── sense drain       │
  PG ◄───────────────┤ ldo_pg     │◄─────┼──────┘  ┌─────────────────┐        │
  (to kreslo_seq)    │ 5T + inv.  │ PGTAP└─────────┤ ldo_div (rhigh) │◄───────┘
                     └────────────┘ (97 %)    FB   │ 11 : 2 : 65 units│
  clamp_n ──────────────────────────────────────► ldo_pass (clamp PMOS)       VSS
  kreslo_seq (SystemVerilog): clk rst_n en pg ─► bias_en clamp_n ready timeout
```

| Block | Ports | Design |
|---|---|---|
| ldo_bias | VDD VSS EN IB_EA IB_PG | Beta multiplier (K = 4) in weak inversion on an rppd resistor, with cascodes, a start-up kick and a power-down header. It sources about 2 uA to each output at tt, 1.4 uA at ss_cold and 2.9 uA at ff_hot (start bench, schematic). |
| ldo_ea | VDD VSS EN CLAMP_N PG IB VREF FB GATE ISNS CC | Five-transistor NMOS-input amplifier with a split-length pair (four 1.5u/2u fingers a side under a 12u/2u top device gated by VREFI) and a 32u/2u mirror. CC, the node under the GATE-side top device XCG, takes the compensation current, so XCG is the common-gate current buffer and carries half the tail. The tail is IB plus four copies of the sense current, capped at about 26 times IB so that a fully-on pass cannot crush the pair. A soft start ramps the pair's reference input from clamp release on a copy of IB and snaps it to VREF once PG rises, so VOUT does not overshoot after release. |
| ldo_pass | VDD VSS GATE CLAMP_N ISNS VOUT CC | 480 um by 0.15 um PMOS pass in 96 fingers, a 1.2 um sense finger inside the array (N = 400), a gate clamp, the 1.2 pF MIM compensation capacitor from VOUT to CC, and a gate snubber (16 kOhm rhigh and 2.6 pF MIM to VDD). |
| ldo_div | VOUT PGTAP FB VSS | 78 rhigh units in the ratio 11 : 2 : 65, about 115 kOhm. FB is 5/6 of VOUT and PGTAP trips power-good at 0.873 V. Written by spice/ldo_div.py. |
| ldo_pg | VDD VSS EN IB VREF PGTAP PG | Five-transistor NMOS-input comparator, a PMOS gain stage sized to its mirror, and an inverter. The gain stage is needed because the 5T output falls only to its tail node, near 0.5 V at ff_hot and 1.08 V. |
| kreslo_seq | clk rst_n en pg bias_en clamp_n ready timeout | Wake-up sequencer (OFF, SETTLE for 64 cycles, RELEASE, WAIT_PG, READY) with two-flop synchronisers, a 4-cycle power-good filter, a 200-cycle timeout that ends beyond the 5 us wake-up limit and a 128-cycle filter on power-good loss in READY. One sg13g2_lgcp_1 gates every flop's clock. |

The macro is `kreslo_ldo` (VDD VSS VREF EN_BIAS CLAMP_N VOUT PG) in spice/kreslo_ldo.spice, and
`kreslo_core` brings the feedback net out in two pieces for the loop bench.

## Results

The table is the spec/table.md of `signoff run signoff/kreslo.toml` in `make test` at revision
3541e71, run by .ci/run on a clean clone, whose verdict is SIGNOFF PASS. Every analog row simulates ldo_ea, ldo_pass and ldo_div from
their extracted layouts (Magic, capacitance only) and ldo_bias and ldo_pg as schematics with their
wire loads. signoff marks such a mixed run "on the schematic". The model row compares the Python
model (doc/model.md) with the transistors, and the sequencer's rows come from its testbenches and
its OpenROAD flow. The datasheet (doc/datasheet.md) gives the same figures as minimum, typical and
maximum.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage at 1.2 V, 50 uA and 2 mA, typical corner | at least 0.873, at most 0.927 | 0.89815 | V | tt iload=0.002 | 0.89815 | 0.9002 | met on the schematic |
| Output voltage over line (1.08 to 1.32 V), load (50 uA to 2 mA) and all corners | at least 0.873, at most 0.927 | 0.89674 | V | ss_cold iload=0.002 vdd=1.08 | 0.89674 | 0.90196 | met on the schematic |
| Dropout at 2 mA, where the output falls 1% below its value at 1.2 V | at most 150 | 125.86 | mV | ss_cold iload=0.002 | 125.86 | 125.86 | met on the schematic |
| Output voltage of every mismatch sample at 1.08 V, slow, -40 C | at least 0.865, at most 0.935 | 0.89207 | V | ss_cold iload=0.002 sample 20 | 0.89207 | 0.90358 | met on the schematic |
| Standard deviation of the output over mismatch at 1.08 V, slow, -40 C | at most 0.01 | 0.0027351 | V | ss_cold iload=0.002, sigma of 30 samples | 0.0025847 | 0.0027351 | met on the schematic |
| Phase margin of the loop broken at the feedback input, at 50 uA and at 2 mA | at least 45 | 56.684 | deg | ff_hot iload=5e-05 | 56.684 | 72.104 | met on the schematic |
| Undershoot for a 50 uA to 2 mA load step with 1 us edges | at most 100 | 81.163 | mV | ff_hot | 36.349 | 81.163 | met on the schematic |
| Enable to READY, with the output within 2%, at 2 mA, transistors with the sequencer | at most 5 | 4.2963 | us | ss_cold iload=0.002 | 2.9763 | 4.2963 | met on the schematic |
| Bias current within 5% of its final value after enable, inside the sequencer's 64-cycle settle count at 50 MHz | at most 1.28 | 0.33447 | us | ss_cold | 0.051723 | 0.33447 | met on the schematic |
| Ground current at 2 mA | at most 100 | 50.495 | uA | tt iload=0.002 | 50.495 | 50.495 | met on the schematic |
| Ground current at 50 uA | at most 40 | 19.313 | uA | tt iload=5e-05 | 19.313 | 19.313 | met on the schematic |
| Power-down supply current | at most 5 | 4.7721 | uA | ff_hot | 4.7721 | 4.7721 | met on the schematic |
| Supply rejection at 100 kHz | at least 25 | 33.846 | dB | ss_cold iload=0.002 | 33.846 | 46.481 | met on the schematic (stretch) |
| Output noise from 10 Hz to 1 MHz, an estimate from .noise | at most 60 | 100.74 | uV | ff_hot iload=5e-05 | 59.618 | 100.74 | missed on the schematic (stretch) |
| Model against transistors on output voltage at 1.08 V and 2 mA | at most 5 | 0.12068 | mV | ff_hot iload=0.002 vdd=1.08 | 0.051581 | 0.12068 | met on the schematic |
| Sequencer: failures of the self-checking bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer: unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer layout: worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 14.613 | ns | tt | 14.613 | 14.613 | met |
| Sequencer layout: worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.132 | ns | tt | 0.132 | 0.132 | met |
| Sequencer layout: violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Static error at most 10 mV below 0.900 V over line, load and every corner, so power-good keeps its margin | at least 0.89 | 0.89674 | V | ss_cold iload=0.002 vdd=1.08 | 0.89674 | 0.90196 | met on the schematic |
| Output voltage at 2 mA and 1.08 V with slow devices at 105 C, where gate drive is least | at least 0.873, at most 0.927 | 0.89475 | V | ss_cold iload=0.002 temp=105 vdd=1.08 | 0.89475 | 0.89475 | met on the schematic |
| Power-good above 90 % of VDD at 2 mA and 1.08 V with slow devices at 105 C | at least 0.9 | 1 |  | ss_cold iload=0.002 temp=105 vdd=1.08 | 1 | 1 | met on the schematic |
| Power-good above 90 % of VDD in every mismatch sample at 1.08 V, slow, -40 C | at least 0.9 | 1 |  | ss_cold iload=5e-05 sample 1 | 1 | 1 | met on the schematic |
| Power-good above 90 % of VDD in every mismatch sample at 1.08 V and 2 mA, typical and fast-hot | at least 0.9 | 0.99993 |  | ff_hot iload=0.002 vdd=1.08 sample 9 | 0.99993 | 1 | met on the schematic |
| Full-load unity-gain frequency over the light-load one, what the adaptive bias buys | at least 3 | 3.2361 |  | ff_hot iload=0.002 | 3.2361 | 4.3892 | met on the schematic |
| READY stays high through a 50 uA to 2 mA step with 1 us edges, with the sequencer | at least 0.9 | 0.9981 |  | ss_cold iload=0.002 | 0.9981 | 0.99843 | met on the schematic |
| Output no more than 2 % below 0.900 V from READY on, through wake-up | at least 0.882 | 0.89648 | V | ss_cold iload=0.002 | 0.89648 | 0.9014 | met on the schematic |
| Output no more than 2 % above 0.900 V from READY on, through wake-up | at most 0.918 | 0.90489 | V | ff_hot iload=5e-05 | 0.89674 | 0.90489 | met on the schematic |
| Peak output after the clamp releases, through wake-up | at most 0.927 | 0.90489 | V | ff_hot iload=5e-05 | 0.89703 | 0.90489 | met on the schematic |
| Wake-ups that meet 5 us but raise TIMEOUT, with the sequencer | at most 0 | 0 |  | tt iload=5e-05 | 0 | 0 | met on the schematic |
| Mismatch samples at 1.08 V, slow, -40 C and 2 mA whose wake-up meets 5 us but raises TIMEOUT | at most 0 | 0 |  | ss_cold iload=0.002 sample 1 | 0 | 0 | met on the schematic |
| Supply rejection at 1 MHz, where a ring oscillator on the output turns ripple into jitter | at least 20 | 20.544 | dB | tt iload=5e-05 | 20.544 | 28.122 | met on the schematic |
| Least supply rejection from 1 kHz to 20 MHz, so that no band amplifies the ripple | at least 6 | 7.6392 | dB | ss_cold iload=0.002 | 7.6392 | 12.438 | met on the schematic |
| Least supply rejection from 20 to 100 MHz, no gain, where the pass's gds against 20 pF sets the floor | at least 0 | 2.4605 | dB | tt iload=0.002 | 2.4605 | 17.153 | met on the schematic |
| Ground current at 50 uA, so that the rejection and the noise are not bought with light-load efficiency | at most 30 | 19.313 | uA | tt iload=5e-05 | 19.313 | 19.313 | met on the schematic |
| Model over transistors on line regulation (VOUT at 1.32 V less VOUT at 1.08 V, 2 mA), each bench run at its own corner | at least 0.9, at most 1.1 | 0.94512 |  | ff_hot iload=0.002 vdd=1.08 | 0.94512 | 0.99104 | met on the schematic |
| Model over transistors on load regulation (VOUT at 2 mA less VOUT at 50 uA, 1.2 V), each bench run at its own corner | at least 0.9, at most 1.1 | 0.97533 |  | tt iload=0.002 vdd=1.08 | 0.97533 | 0.98056 | met on the schematic |

Each drawn block also has a configuration of its own with one locked row on the block's extracted
netlist and the rest as schematics: pm in signoff/ldo_ea.toml (56.97 degrees at worst, ff_hot and
50 uA), dropout in signoff/ldo_pass.toml (125.85 mV at ss_cold) and vout in signoff/ldo_div.toml
(0.8967 to 0.9020 V), each SIGNOFF PASS in the same `make test`.

The step bench also prints the overshoot when the load falls from 2 mA to 50 uA in 1 us. It is
55 to 94 mV over the three corners, and at 50 uA the output takes several microseconds to come back,
because only the load and the divider discharge the 20 pF once the pass is off.

### What the current-buffer compensation costs

Against the Miller-compensated design of revision e6b6e16, the current buffer, the larger adaptive
tail (k = 4 and a fixed tail of IB) and the gate snubber cost the following. Both designs' figures
come from their own `make test` runs with the drawn blocks extracted, except the Miller design's
dropout, which comes from the corrected dropout bench (doc/failures.md), and its rejection.

| Figure | Miller (e6b6e16) | Current buffer (35a0dad) |
|---|---|---|
| ldo_ea area | 1414 um2 | 3013 um2 |
| ldo_pass area | 2475 um2 | 5093 um2 |
| Ground current at 50 uA, tt | 17.8 uA | 19.3 uA |
| Ground current at 2 mA, tt | 35.4 uA | 50.5 uA |
| Power-down current, ff_hot, with a plain synthesis of the sequencer | 4.13 uA | 4.62 uA |
| Dropout at ss_cold | 108.6 mV (corrected bench) | 125.9 mV |
| Supply rejection at 1 MHz, worst | 5.3 dB | 20.5 dB |
| Least supply rejection, 1 kHz to 100 MHz | -3.1 dB | 2.5 dB |

The area grows with the gate snubber's and Cc's MIM capacitors in ldo_pass and with the adaptive
tail's 8u/4u units and the split pair's top devices in ldo_ea. The Miller design's rejection
figures are those of the design review (C5), from a swept bench on that design.

## Layout

ldo_ea, ldo_pass and ldo_div are drawn by layout/kreslo_layout.py from the kit's PCells, one short
function a block, and flattened so that Magic extracts plain geometry with the schematic's port
order. ldo_bias, ldo_pg and the macro wrappers stay schematics. The figures come from
`signoff run signoff/CELL.toml` at revision 3541e71: DRC with the kit's deck finds no error, LVS
matches with no waiver, and the wiring capacitance is Magic's extraction (capacitance only).

| Block | Size | Area | Wiring | Floorplan |
|---|---|---|---|---|
| ldo_ea | 33.1 by 91.2 um | 3013 um2 | 215 fF | Mirror load and the split pair's bottom fingers as common centroids (ABBA over BAAB) with dummies, the top devices XCG1 and XCG in an ABBA row above them, the pair in a substrate-tie ring; the adaptive tail as a cross of four copies about the sense diode, with dummies; the fixed mirror on its side; XMCAP in two halves about XMSD; the soft-start capacitor over the block with its bottom plate on VSS |
| ldo_pass | 108.7 by 46.9 um | 5093 um2 | 213 fF | One row of 96 fingers with the sense finger in the middle on the same gate line and the clamp at its end; Cc over the array with its bottom plate on the VOUT strap and CC out on TopMetal1; the snubber resistor beside the array and its capacitor to the right with its bottom plate on the VDD strap. The VDD and VOUT straps add 0.37 and 0.26 ohm from the pins to the farthest finger |
| ldo_div | 242.3 by 7.7 um | 1865 um2 | 158 fF | 78 rhigh units and a dummy at each end in one row, the FB and PGTAP sections interdigitated so that a gradient moves both ratios together |

layout/check_rules.py measures two rules that the kit's deck does not check in full on every drawn
block: LU.b (every part of an N+ area outside an N-well within 20 um of a substrate tie) and the
spacing beside wide Metal1 to Metal5 and TopMetal2 lines. It finds no violation at revision 3541e71 (`make rules` in `make test`).

![ldo_ea](doc/layout_ldo_ea.png)
![ldo_pass](doc/layout_ldo_pass.png)
![ldo_div](doc/layout_ldo_div.png)

### LEF abstracts

layout/kreslo_lef.py writes a LEF abstract of each drawn block to build/lef/CELL.lef, and each
block's configuration names it with the lef key, so that signoff checks it against the GDS. The
macro is a CLASS BLOCK the size of the cell's bounding box, with an ORIGIN that keeps the GDS's
coordinates. A pin is every pin shape (datatype 2) under a label of its name on the text layer
(datatype 25) of a routing metal, and each pin shape is written whole. Its USE and DIRECTION come
from the block's table in layout/ports/CELL.ports, as the circuit drives it.

| Pin | ldo_ea | ldo_pass | ldo_div |
|---|---|---|---|
| VDD | POWER INOUT | POWER INOUT | |
| VSS | GROUND INOUT | GROUND INOUT | GROUND INOUT |
| VOUT | | POWER OUTPUT | POWER INPUT |
| GATE | ANALOG OUTPUT | ANALOG INPUT | |
| ISNS | ANALOG INPUT | ANALOG OUTPUT | |
| FB | ANALOG INPUT | | ANALOG OUTPUT |
| PGTAP | | | ANALOG OUTPUT |
| VREF, IB | ANALOG INPUT | | |
| EN, PG | SIGNAL INPUT | | |
| CLAMP_N | SIGNAL INPUT | SIGNAL INPUT | |
| CC | ANALOG INOUT | ANALOG INOUT | |

The OBS covers the whole block on every routing layer of the kit's sg13g2_tech.lef (Metal1 to
TopMetal2), drawn or not, so that nothing is routed over the amplifier's and divider's nodes. It is
opened around each pin by the kit's spacing for the pin's width and length, and along the shortest
strip from the pin to the cell's edge that keeps clear of other nets. Metal inside an opening stays
under OBS, except the pin's own metal inside its strip, which is written as part of the pin (IB and
ISNS of ldo_ea, whose tracks run 0.145 um past their pin shapes). The writer stops with an error for
a pin with no label, a label with no pin shape or no entry in the table, a pin that no strip can
reach, and a GDS that cannot be read, and it leaves no LEF behind.

Notes on extracting LEF with Abstract (steps 5 and 7) records two behaviours of a commercial
abstract generator that this writer keeps or avoids. Its OBS spans every layer listed for the
boundary, even one that the GDS does not draw, as here. Its boundary pins are cut to the depth of
the metal at the edge, so that a 2.53 by 0.6 um pin came out 0.6 um long, and the notes advise
against them for IP. This writer never cuts a pin.

## Model

model/ holds a Python model of the regulator's static error, line and load regulation and output
noise. Its parameters come from block benches (bench/model_*.sp) run at the same corner through
signoff, with the drawn blocks extracted. The model bench then runs the whole macro at 1.08 V and
2 mA and prints the difference on VOUT as model.err_mv. It is at most 0.121 mV over the three
corners in the run of the results table. The bench also runs the macro over line (2 mA, 1.08 to
1.32 V) and load (1.2 V, 50 uA to 2 mA) and prints the model's regulation over the transistors'
own, 0.945 to 0.991 for line and 0.975 to 0.981 for load, which project rows hold within 10 %. `make model-records` runs the model over line, load and
noise at the three corners outside CI and writes doc/model.md with its plots.

## Sequencer

The seq bench (tb/seq_bench.sh) runs two Icarus testbenches, each on the RTL and on the sequencer's
Yosys netlist of kit cells at zero delay. kreslo_seq_tb compares the outputs with a reference model
(tb/kreslo_seq_model.sv) once a cycle, 1 ns before the rising clock edge, and after every reset
assertion. It runs directed cases (a normal wake-up, en falling in every state, short en pulses, pg
never rising, pg lost in READY for 1, 127, 128, 129 and 300 cycles, reset in every state) and 400
random episodes of en, pg and reset from a fixed seed, about 228,000 cycles in all, and fails if a
case never reaches a state or event that it needs. kreslo_seq_reset_tb drives every input to X, then
to defined levels with reset asserted, releases reset and counts outputs that are X or Z, with en
and pg low and high at the release.

The clock gate's enable also holds while the en synchroniser is not empty. Gated on en and the
state alone, a short en pulse would leave a stale 1 in the synchroniser with its clock stopped, and
the next wake-up would come one or two cycles early. The model keeps the clock running in the same
way.

TIMEOUT rises 200 cycles after clamp release, which is 267 cycles after en (269 on the first
wake-up after reset, whose reset release takes two clocked cycles), 5.34 us at 50 MHz. That is
beyond the 5 us wake-up limit, so a wake-up that meets the limit never raises TIMEOUT, even with the
clock up to 6 % fast, and TIMEOUT means that the limit was missed. The seq bench checks both counts.
The wakeup bench prints false_timeout, 1 for a wake-up that meets 5 us and still raises TIMEOUT.
The project rows timeout_false (every corner, both loads) and timeout_false_mc (100 mismatch
samples at ss_cold and 2 mA, where clamp release to power-good spreads most) hold it at 0.

The flow bench (flow/flow.py) takes the sequencer through the stock OpenROAD flow in `$FLOW_HOME`
(platform ihp-sg13g2) to detailed routing with CORNERS = slow fast, at 50 MHz. flow/timing.tcl then
times the routed layout with both corners' Liberty loaded, OpenRCX parasitics and a derate of 0.95
early and 1.05 late. The work folders go under the run's folder, or build/flow when you run the
script by hand.

Every cell of the routed sequencer leaks while the macro is powered down, so the flow is set for
few and small cells. The clock uncertainty of 0.25 ns applies to setup only, because hold is
checked between a launch and a capture on the same edge, where jitter cancels, and after clock-tree
synthesis the skew is propagated. The repair's hold margin of 0.1 ns still applies and is met
without delay cells. Cells are mapped for area (ABC_AREA), the ports are left unbuffered
(DONT_BUFFER_PORTS), because kit buffers drive and take them at the macro's edge, and the clock
tree after the clock gate uses sg13g2_buf_1 (CTS_BUF_LIST). The routed block has 137 cells in
2088 um2 (23 flops, the clock gate and 5 clock buffers) on a die of 117.3 by 117.3 um. The build
writes it at transistor level (build/seq/kreslo_seq_routed.spice, by scripts/seq_routed.tcl and
scripts/seq_netlist.py), and the pd bench runs that netlist with the clock running. At ff_hot the
sequencer draws 2.52 uA of the macro's 4.77 uA in power-down.

| Figure | Value | Where |
|---|---|---|
| Failures against the model | 0 | RTL and netlist |
| Unknown outputs after reset | 0 | RTL and netlist |
| Worst setup slack | 14.61 ns | slow, ready to its output |
| Worst hold slack | 0.132 ns | fast, removal of the internal reset at pg_high[1] |
| Violations after detailed routing | 0 | |

The figures come from the same `make test` run as the results table, in which the flow took
about 106 s on 2 cores.

## Use

| Command | What it does |
|---|---|
| `make` | Builds the sequencer, simulates the macro at the typical corner and prints the table (run in CI before `make test`) |
| `make test` | The CI check: builds everything from source and runs `signoff run` on each configuration in signoff/ |
| `make layout` | Draws ldo_ea, ldo_pass and ldo_div into build/gds with layout/kreslo_layout.py (part of `make build`) |
| `make lef` | Writes the LEF abstract of each drawn block into build/lef with layout/kreslo_lef.py (part of `make build`) |
| `make lef-test` | Runs the LEF writer's tests (part of `make test`) |
| `make flow-test` | Tests the flow script's report parsing (part of `make test`) |
| `make seq-netlist-test` | Tests the sequencer's netlist writer (part of `make test`) |
| `make model-test` | Tests the model's arithmetic and parsing (part of `make test`) |
| `make model-records` | Runs the model over line, load and noise at the three corners and writes doc/model.md and its plots, outside CI |
| `make rules` | Measures LU.b and the wide-line spacing rules on every drawn block with layout/check_rules.py |
| `make png` | Renders the layout pictures in doc/ from the GDS |
| `make plots` | Simulates the reg, loop, step, wakeup and psrr benches at the three corners and writes the datasheet's plots in doc/ with doc/plots.py |
| `make flow` | Takes the sequencer through the stock OpenROAD flow into build/flow (part of `make build`, which writes the routed netlist for the pd bench) |
| `make crossings` | Runs the shortest benches at six more corners (doc/crossings.md), outside CI |
| `make noise-split` | Runs .noise on the schematics at the three corners and both loads, and prints each device group's white and flicker noise from 10 Hz to 1 MHz with scripts/noise_split.py, outside CI |
| `make noise-split-test` | Tests the noise split's parsing and grouping (part of `make test`) |

On 8 cores `.ci/run` took 64 minutes at revision 3541e71. Most of it goes to the wakeup bench's 100
mismatch samples and to the pd bench, whose routed sequencer has 1,262 transistors.

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow in `$FLOW_HOME`, KLayout (with its Python module in
`$PYTHON_EXE`), Magic, Netgen, Python 3 with NumPy (and matplotlib for the plots), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the design machines. signoff judges every
figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI
prints, with the reason for each item.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the macro wrappers |
| rtl/ | The wake-up sequencer in SystemVerilog |
| bench/ | ngspice testbenches, one a figure group, and the model's block benches (model_*.sp) |
| model/ | The Python model of the regulator, its command bench, records and plots |
| tb/ | The sequencer's testbenches, its reference model and the script of the seq bench |
| flow/ | The sequencer's OpenROAD flow script, configuration, constraints and timing report |
| scripts/, mk/ | The sequencer's synthesis and netlisting, the noise split, and the model's make targets |
| sweeps/ | Configurations for runs outside CI (the crossings, the model's records and the noise split) |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| layout/ | The layout script of the drawn blocks, the rule measurement, the LEF abstract writer with its port tables (layout/ports), and the picture renderer |
| doc/ | The datasheet and its plots with their generator, the model's records, the design review, the design failures, the crossings and the layout pictures |
| tests/ | Planted faults, the tests of the model, the rule measurement, the LEF writer, the flow script's parsing, the sequencer's netlist writer and the noise split, and their cases (tests/cases) |
