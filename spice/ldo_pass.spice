* Kreslo pass array, sense, clamp and Miller capacitor

.subckt ldo_pass VDD VSS GATE CLAMP_N ISNS VOUT CC

* pass array, 96 fingers of 5 um in two halves around the sense finger
* Sized for 2 mA at the Vsg that the amplifier's gate floor leaves. At ss, -40 C the dropout point
* is VDD 0.984 V with GATE at 0.343 V, 0.640 V of Vsg and 101 mV of dropout.
* L = 0.15u for leakage: power-down current is 4.1 uA at ff, 105 C.
XMPA VOUT GATE VDD VDD sg13_lv_pmos w=240u l=0.15u ng=48
XMPB VOUT GATE VDD VDD sg13_lv_pmos w=240u l=0.15u ng=48

* sense copy, N = 400, a finger inside the array
XMS ISNS GATE VDD VDD sg13_lv_pmos w=1.2u l=0.15u

* gate clamp, holds GATE at VDD against the amplifier while CLAMP_N is low
XMC GATE CLAMP_N VDD VDD sg13_lv_pmos w=2u l=0.13u

* Miller capacitor, 0.8 pF
* It puts the light-load unity-gain frequency near 2 MHz, about a quarter of gm(pass)/C_L at 50 uA.
XCC CC VOUT cap_cmim w=23.1u l=23.1u

* gate snubber
XRSN GATE SNB VSS rhigh w=0.5u l=15u
XCSN SNB VDD cap_cmim w=25.8u l=25.8u

.ends
