* Kreslo model bench, pass array capacitances

.include tb.inc
.param vdd=1.08 vout=0.9 gate=0.55 freq=1meg
.csparam freq_level={freq}

* supply through the bench's 1 ohm, clamp released through a kit buffer
VS vs 0 {vdd}
RS vs vdd 1
VCL cls 0 {vdd}
XCL clamp_n cls vdd 0 tb_ctl

* gate and output forced at the operating point, the bench's 20 pF on the output
VG gate 0 dc {gate} ac 1
VO vout 0 dc {vout} ac 0
XPASS vdd 0 gate clamp_n isns vout ldo_pass
VSN isns isns_d 0
XSD isns_d isns_d 0 0 sg13_lv_nmos w=1u l=4u
VSET set 0 0
XLOAD vout 0 set tb_load

.control

* gate driven: gate to everything, and gate to output
ac lin 1 $&freq_level $&freq_level
let c_gate_total = imag(-i(vg))/(2*pi*freq_level)
let c_miller = imag(i(vo))/(2*pi*freq_level)
print c_gate_total c_miller

* output driven: output to everything
alter vg acmag = 0
alter vo acmag = 1
ac lin 1 $&freq_level $&freq_level
let c_out_total = imag(-i(vo))/(2*pi*freq_level)
print c_out_total
.endc
.end
