* Kreslo model bench, pass array

.include tb.inc
.param vdd=1.08 vout=0.9 step=5m
.csparam vout_level={vout}
.csparam vout_step={step}

* supply through the bench's 1 ohm, clamp released through a kit buffer
VS vs 0 {vdd}
RS vs vdd 1
VCL cls 0 {vdd}
XCL clamp_n cls vdd 0 tb_ctl

* gate swept, output forced, Cc's far plate held (it carries no DC current)
VG gate 0 0.6
VO vout 0 {vout}
VCC cc 0 0
XPASS vdd 0 gate clamp_n isns vout cc ldo_pass

* sense drain into a copy of the amplifier's sense diode (XMS, 8u/4u, without XMSD)
VSN isns isns_d 0
XSD isns_d isns_d 0 0 sg13_lv_nmos w=8u l=4u

.control
set wr_singlescale
set wr_vecnames
save i(vo) i(vsn) v(vdd) i(vg)

* gate sweeps at the output and a step either side of it
let vout_low = vout_level - vout_step
let vout_high = vout_level + vout_step
dc vg 0 1.4 0.5m
wrdata pass_mid.txt i(vo) i(vsn) v(vdd) i(vg)
alter vo dc = $&vout_low
dc vg 0 1.4 0.5m
wrdata pass_low.txt i(vo) i(vsn) v(vdd)
alter vo dc = $&vout_high
dc vg 0 1.4 0.5m
wrdata pass_high.txt i(vo) i(vsn) v(vdd)
.endc
.end
