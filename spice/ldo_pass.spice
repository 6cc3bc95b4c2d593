* Kreslo pass array, sense, clamp and Miller capacitor

.subckt ldo_pass VDD VSS GATE CLAMP_N ISNS VOUT

* pass array, 80 fingers of 5 um
* 400 um carries 2 mA at Vsd 0.15 V with Vsg 0.64 V at ss, -40 C and 0.58 V at ss, 105 C, so GATE may sit at 0.4 V in dropout
* L = 0.15u holds leakage to about 1.3 uA at ff, 105 C; 0.13u would double it
XMP VOUT GATE VDD VDD sg13_lv_pmos w=480u l=0.15u ng=96

* sense copy, N = 400
XMS ISNS GATE VDD VDD sg13_lv_pmos w=1.2u l=0.15u

* gate clamp, holds GATE at VDD against the amplifier while CLAMP_N is low
XMC GATE CLAMP_N VDD VDD sg13_lv_pmos w=2u l=0.13u

* Miller capacitor, 0.8 pF
* It puts the light-load unity-gain frequency near 2 MHz, about a quarter of gm(pass)/C_L at 50 uA.
XCC GATE VOUT cap_cmim w=23.1u l=23.1u

* wire loads
XCV VOUT VSS cparasitic c=20f
XCG GATE VSS cparasitic c=10f
.ends
