* Kreslo pass array, sense, clamp, compensation capacitor and gate snubber

.subckt ldo_pass VDD VSS GATE CLAMP_N ISNS VOUT CC

* pass array, 96 fingers of 5 um in two halves around the sense finger
* Sized for 2 mA at the Vsg that the amplifier's gate floor leaves. At ss, -40 C the dropout point
* is VDD 1.014 V with GATE at 0.381 V, 0.633 V of Vsg and 126 mV of dropout (schematic).
* L = 0.15u for leakage: the macro's power-down current is 4.6 uA at ff, 105 C (schematic).
XMPA VOUT GATE VDD VDD sg13_lv_pmos w=240u l=0.15u ng=48
XMPB VOUT GATE VDD VDD sg13_lv_pmos w=240u l=0.15u ng=48

* sense copy, N = 400, a finger inside the array
XMS ISNS GATE VDD VDD sg13_lv_pmos w=1.2u l=0.15u

* gate clamp, holds GATE at VDD against the amplifier while CLAMP_N is low
XMC GATE CLAMP_N VDD VDD sg13_lv_pmos w=2u l=0.13u

* compensation capacitor, about 1.2 pF, from VOUT into the amplifier's current buffer (CC)
* It sets the loop's bandwidth as gm(pair)/Cc: about 2.3 MHz at 50 uA and 7.7 to 10 MHz at 2 mA.
XCC CC VOUT cap_cmim w=28u l=28u

* gate snubber, about 16 kOhm and 2.6 pF to VDD
* It damps the local loop that Cc closes through the buffer and the pass, which peaks near 14 MHz
* at 50 uA without it. A larger capacitor damps it more but slows the gate in a load step.
XRSN GATE SNB VSS rhigh w=0.5u l=6u
XCSN SNB VDD cap_cmim w=42u l=42u

.ends
