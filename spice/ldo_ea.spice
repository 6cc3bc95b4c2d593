* Kreslo error amplifier with adaptive tail

.subckt ldo_ea VDD VSS EN CLAMP_N PG IB VREF FB GATE ISNS CC

* enable inverter
XINP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, FB on the diode side, common centroid in four fingers a side
* Each side is a split-length device: these 1.5u/2u fingers, then XCG1 or XCG on top with its gate
* on VREFI on both sides. The bottom fingers sit near the triode edge and the top device
* sets CC, a low-impedance node that takes Cc's current without the headroom of a real cascode:
* the stack needs about the Vdsat of one 2 x 2u device. 1.5 um fingers keep the pair's Vgs high
* enough that TAIL leaves room for the stack at 2 mA, 1.08 V, ss, -40 C (GATE 0.45 V, TAIL 0.24 V
* and CC 0.32 V there).
XM1A DX FB TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM1B DX FB TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM1C DX FB TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM1D DX FB TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM2A CC VREFI TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM2B CC VREFI TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM2C CC VREFI TAIL VSS sg13_lv_nmos w=1.5u l=2u
XM2D CC VREFI TAIL VSS sg13_lv_nmos w=1.5u l=2u

* mirror load, common centroid like the pair
* Long L for a low systematic offset, 8 um fingers because the model is off for much wider ones.
* It carries the full-load tail, 28 uA at 2 mA at ss, -40 C, with Vsg 0.55 V at 1.08 V.
XM3A DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM3B DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM3C DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM3D DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4A GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4B GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4C GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4D GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u

* fixed tail, IB
* It sets the light-load bandwidth (about 2.3 MHz), which must stay a third of the full-load one.
XMB1 IB IB VSS VSS sg13_lv_nmos w=1u l=4u
XMB2 IB IB VSS VSS sg13_lv_nmos w=1u l=4u
XMT TAIL IB VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* adaptive tail, k = 4 copies of the sense diode
* 8u/4u units stay saturated at 2 mA, each within 3 % of the sense current (6.7 uA at ss, -40 C,
* 1.08 V, TAIL 0.24 V). XMSD gives the sense diode the source degeneration that XMCAP gives the
* copies, one quarter of it, so k holds while XMCAP drops tens of mV. k = 4 holds the ugf_gain row
* with the adaptive loop gain under 0.8.
XMS ISNS ISNS SD VSS sg13_lv_nmos w=8u l=4u
XMSD SD IB VSS VSS sg13_lv_nmos w=6.4u l=2u
XMA1 TAIL ISNS CAP VSS sg13_lv_nmos w=8u l=4u
XMA2 TAIL ISNS CAP VSS sg13_lv_nmos w=8u l=4u
XMA3 TAIL ISNS CAP VSS sg13_lv_nmos w=8u l=4u
XMA4 TAIL ISNS CAP VSS sg13_lv_nmos w=8u l=4u

* adaptive cap, 4 fingers of XMSD, about 26 x IB
* Without it a fully-on pass at start-up feeds the tail more than the mirror can carry, and GATE
* latches low. At 2 mA it carries 27 uA at a Vds of 60 mV at ss, -40 C, a degeneration that XMSD
* copies, and it limits only above that, at start-up.
XMCAP CAP IB VSS VSS sg13_lv_nmos w=25.6u l=2u ng=4

* soft start
* XM2 sees VREFI, which ramps from the IB diode voltage to VREF on IB/4 from clamp release and snaps
* to VREF once power-good rises. The ramp and the gate's slew both scale with IB, so the loop follows
* the ramp at every corner and VOUT does not overshoot after release.
XSSP SSR CLAMP_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSSN SSR CLAMP_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* snap enable, PG and CLAMP_N
* A NAND, so that the snap and the precharge are never on together and cannot pull VREF down.
XSAP SNB PG VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSBP SNB CLAMP_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSAN SNB PG SNM VSS sg13_lv_nmos w=0.3u l=0.13u
XSBN SNM CLAMP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ramp current, IB/4 from VREF while released and PG low
* The PMOS mirror sits on VREF, so the ramp cannot pass VREF.
XRN RD IB RS1 VSS sg13_lv_nmos w=0.5u l=4u
XRS1 RS1 CLAMP_N RS2 VSS sg13_lv_nmos w=0.5u l=0.13u
XRS2 RS2 SNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRD RD RD VREF VREF sg13_lv_pmos w=0.5u l=4u
XRAMP VREFI RD VREF VREF sg13_lv_pmos w=0.5u l=4u

* snap, precharge and ramp capacitor
XSNAP VREFI SNB VREF VREF sg13_lv_pmos w=2u l=0.13u
XPRE VREFI SSR IB VSS sg13_lv_nmos w=0.5u l=0.13u
XCSS VREFI VSS cap_cmim w=30u l=30u

* current buffer, the top halves of the split-length pair
* Cc from VOUT enters CC, the source of XCG, and reaches GATE through it. GATE is tied to VOUT
* through no capacitor, so above the loop's bandwidth the gate follows VDD through the mirror and
* the pass's Vsg stays put. XCG carries half the tail, so its gm and the local loop that it closes
* through the pass and Cc grow with the load. XCG1 matches it on the diode side, so both bottom
* halves see nearly the same Vds. XCG's gm/gds of about 20 still leaves CC a few mV above DX at
* ff, 105 C, which puts VOUT 3 to 5 mV high there.
XCG1 DIODE VREFI DX VSS sg13_lv_nmos w=12u l=2u ng=2
XCG GATE VREFI CC VSS sg13_lv_nmos w=12u l=2u ng=2

* power-down, both tail mirrors off
XOFFB IB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOFFS ISNS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* power-down, inner nodes of the pair and the sense diode at 0 V
* XCG and XCG1 then leak about 0.4 uA at ff, 105 C. Held at VDD instead, CC would leave about 1.7 pC
* on Cc for half the tail to remove after enable, near 1.7 us against the 1.28 us settle count.
XOFFC CC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOFFD DX ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOFFE SD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
