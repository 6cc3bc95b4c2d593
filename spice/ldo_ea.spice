* Kreslo error amplifier with adaptive tail

.subckt ldo_ea VDD VSS EN CLAMP_N PG IB VREF FB GATE ISNS CC

* enable inverter
XINP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, FB on the diode side, common centroid in four fingers a side
* L = 4u for gain. The pair sets the gate floor, TAIL + Vdsat(XM2), because a wider pair lowers its
* Vgs and raises TAIL. At 2 mA, ss, -40 C: TAIL 0.228 V and GATE 0.583 V at VDD 1.2 V, XM2 in
* saturation (Vds 0.356 V, Vdsat 0.183 V). At the dropout point (VDD 0.984 V) GATE is 0.343 V and
* XM2 is in triode (Vds 0.137 V, Vdsat 0.198 V), with 0.640 V of Vsg left on the pass.
XM1A DIODE FB TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM1B DIODE FB TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM1C DIODE FB TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM1D DIODE FB TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM2A GATE VREFI TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM2B GATE VREFI TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM2C GATE VREFI TAIL VSS sg13_lv_nmos w=0.75u l=4u
XM2D GATE VREFI TAIL VSS sg13_lv_nmos w=0.75u l=4u

* mirror load, common centroid like the pair
* Long L for a low systematic offset, 8 um fingers because the model is off for much wider ones.
* The tail measures 12.7 uA at 2 mA at ss, -40 C, under the adaptive cap of 12 x IB (about 17 uA).
XM3A DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM3B DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM3C DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM3D DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4A GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4B GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4C GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
XM4D GATE DIODE VDD VDD sg13_lv_pmos w=8u l=2u

* fixed tail, half of IB
* A small fixed tail keeps the light-load bandwidth low, so the adaptive part sets the full-load bandwidth.
XMB1 IB IB VSS VSS sg13_lv_nmos w=1u l=4u
XMB2 IB IB VSS VSS sg13_lv_nmos w=1u l=4u
XMT TAIL IB VSS VSS sg13_lv_nmos w=1u l=4u

* adaptive tail, k = 3 copies of the sense diode
XMS ISNS ISNS VSS VSS sg13_lv_nmos w=1u l=4u
XMA1 TAIL ISNS CAP VSS sg13_lv_nmos w=1u l=4u
XMA2 TAIL ISNS CAP VSS sg13_lv_nmos w=1u l=4u
XMA3 TAIL ISNS CAP VSS sg13_lv_nmos w=1u l=4u

* adaptive cap, 12 x IB
* Without it a fully-on pass at start-up feeds the tail more than the mirror can carry, and GATE latches low.
XMCAP CAP IB VSS VSS sg13_lv_nmos w=24u l=4u ng=3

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

* current buffer
XCGN PBC IB VSS VSS sg13_lv_nmos w=1u l=4u
XCGD PBC PBC VDD VDD sg13_lv_pmos w=2u l=2u
XCGP VCB PBC VDD VDD sg13_lv_pmos w=2u l=2u
XCBD VCB VCB VSS VSS sg13_lv_nmos w=0.5u l=4u
XCG GATE VCB CC VSS sg13_lv_nmos w=4u l=0.5u
XCS CC IB VSS VSS sg13_lv_nmos w=1u l=4u
XCD DIODE IB VSS VSS sg13_lv_nmos w=1u l=4u
XOFFC CC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOFFV VCB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* power-down, both tail mirrors off
XOFFB IB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOFFS ISNS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
