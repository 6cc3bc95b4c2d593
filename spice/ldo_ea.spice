* Kreslo error amplifier with adaptive tail

.subckt ldo_ea VDD VSS EN CLAMP_N PG IB VREF FB GATE ISNS

* enable inverter
XINP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XINN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, FB on the diode side
* 16 um2 each for 1 mV of Vth sigma; L = 4u for gain, and it holds Vgs near 0.45 V at full tail so GATE can reach 0.35 V
XM1 DIODE FB TAIL VSS sg13_lv_nmos w=3u l=4u
XM2 GATE VREFI TAIL VSS sg13_lv_nmos w=3u l=4u

* mirror load
* 32u/2u carries the capped tail, 28 uA, at Vsg 0.7 V at ss, -40 C, so the pair never crushes into triode
XM3 DIODE DIODE VDD VDD sg13_lv_pmos w=32u l=2u
XM4 GATE DIODE VDD VDD sg13_lv_pmos w=32u l=2u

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
XMCAP CAP IB VSS VSS sg13_lv_nmos w=24u l=4u

* soft start
XSSP SSR CLAMP_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSSN SSR CLAMP_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPGP PGB PG VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPGN PGB PG VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAMP VREFI SSR VREF VREF sg13_lv_pmos w=0.3u l=6u
XSNAP VREFI PGB VREF VREF sg13_lv_pmos w=2u l=0.13u
XPRE VREFI SSR IB VSS sg13_lv_nmos w=0.5u l=0.13u
XCSS VREFI VSS cap_cmim w=30u l=30u

* power-down, both tail mirrors off
XOFFB IB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOFFS ISNS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* wire loads
XCG GATE VSS cparasitic c=10f
XCF FB VSS cparasitic c=5f
XCI IB VSS cparasitic c=5f
.ends
