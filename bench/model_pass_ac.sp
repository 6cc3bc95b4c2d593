* Kreslo model bench, pass array admittances

.include tb.inc
.param vdd=1.08 vout=0.9 gate=0.55 low=10k middle=1meg high=300meg
.csparam low_frequency={low}
.csparam middle_frequency={middle}
.csparam high_frequency={high}

* supply pin, gate, output and Cc's far plate forced at the operating point, clamp released
* The pin is driven without the bench's 1 ohm, so that the snubber's far plate stays an AC ground.
* The model feeds it the pin voltage of the DC bench.
VS vdd 0 {vdd}
VCL cls 0 {vdd}
XCL clamp_n cls vdd 0 tb_ctl
VG gate 0 dc {gate} ac 1
VO vout 0 dc {vout} ac 0
VCC cc 0 dc 0 ac 0
XPASS vdd 0 gate clamp_n isns vout cc ldo_pass

* sense drain into a copy of the amplifier's sense diode, the bench's 20 pF on the output
VSN isns isns_d 0
XSD isns_d isns_d 0 0 sg13_lv_nmos w=8u l=4u
VSET set 0 0
XLOAD vout 0 set tb_load

.control

* gate driven, low in frequency: every capacitance at GATE, the snubber's included
ac lin 1 $&low_frequency $&low_frequency
let c_gate_low = imag(-i(vg))/(2*pi*low_frequency)
print c_gate_low

* gate driven, high in frequency: the snubber's resistor alone, and GATE's own capacitance
ac lin 1 $&high_frequency $&high_frequency
let g_gate_high = real(-i(vg))
let c_gate_high = imag(-i(vg))/(2*pi*high_frequency)
print g_gate_high c_gate_high

* output driven: VOUT to every held node, and the share that Cc takes into CC
alter vg acmag = 0
alter vo acmag = 1
ac lin 1 $&middle_frequency $&middle_frequency
let c_out_total = imag(-i(vo))/(2*pi*middle_frequency)
let c_comp = imag(i(vcc))/(2*pi*middle_frequency)
print c_out_total c_comp
.endc
.end
