* Kreslo model bench, error amplifier

.include tb.inc
.param vdd=1.08 gate=0.55 isense=6u leakage=0 pgtap=0.873 step=0.05 supply_step=10m
.csparam isense_level={isense}
.csparam isense_step={step}
.csparam vdd_level={vdd}
.csparam supply_step={supply_step}

* amplifier with its bias and power-good comparator, enabled and released as in the macro
* CC stays inside the fixture, as Cc carries no DC current
.subckt ea_fixture VDD VREF FB PGTAP GATE ISNS
XEN en VDD VDD 0 tb_ctl
XCL clamp_n VDD VDD 0 tb_ctl
XBIAS VDD 0 en ib_ea ib_pg ldo_bias
XEA VDD 0 en clamp_n pg ib_ea VREF FB GATE ISNS cc ldo_ea
XPG VDD 0 en ib_pg VREF PGTAP pg ldo_pg
XPGL pgbuf pg VDD 0 sg13g2_buf_2
.ends

* supply through 1 ohm, reference through 1 kOhm, taps forced
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k
VFB fb 0 0.75
VPT pgtap 0 {pgtap}

* open output, sense current and the pass block's leakage into GATE fed in
* The leakage reaches 8 nA at ff, 105 C, and the amplifier must sink it. Without it the model read
* VOUT 0.2 mV high at 2 mA and 0.5 mV high at 50 uA there.
XOPEN vdd vref fb pgtap gate isns ea_fixture
ISN 0 isns {isense}
ILK 0 gate {leakage}

* output held at the operating gate voltage, for the transconductance
VSH vsh 0 {vdd}
RSH vsh vdd_h 1
VRH vrh 0 0.75
RRH vrh vref_h 1k
VGH gate_h 0 {gate}
XHELD vdd_h vref_h fb pgtap gate_h isns_h ea_fixture
ISH 0 isns_h {isense}

.control
set wr_singlescale
set wr_vecnames
save v(gate) i(vgh) v(vref) v(xopen.xea.vrefi) v(xopen.xea.diode) v(xopen.xea.tail) v(isns)

* feedback sweeps: nominal, sense current either side, supply either side
let isense_low = isense_level*(1 - isense_step)
let isense_high = isense_level*(1 + isense_step)
let vdd_low = vdd_level - supply_step
let vdd_high = vdd_level + supply_step
dc vfb 0.72 0.78 0.1m
wrdata ea_mid.txt v(gate) i(vgh) v(vref) v(xopen.xea.vrefi) v(xopen.xea.diode) v(xopen.xea.tail) v(isns)
alter isn dc = $&isense_low
dc vfb 0.72 0.78 0.1m
wrdata ea_sense_low.txt v(gate)
alter isn dc = $&isense_high
dc vfb 0.72 0.78 0.1m
wrdata ea_sense_high.txt v(gate)
alter isn dc = $&isense_level
alter vs dc = $&vdd_low
dc vfb 0.72 0.78 0.1m
wrdata ea_supply_low.txt v(gate)
alter vs dc = $&vdd_high
dc vfb 0.72 0.78 0.1m
wrdata ea_supply_high.txt v(gate)
.endc
.end
