* Kreslo loop gain, Tian double injection at the feedback net

.include macro.inc
.include tb.inc
.param vdd=1.2 iload=2m

* supply, reference and controls
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k
VEN ens 0 {vdd}
VCL cls 0 {vdd}
XEN en ens vdd 0 tb_ctl
XCL clamp_n cls vdd 0 tb_ctl

* macro with the loop broken between the divider tap and the amplifier input
XDUT vdd 0 vref en clamp_n vout pg fb_div fb_ea kreslo_core
XPGL pgbuf pg vdd 0 sg13g2_buf_2

* Tian probe: the source carries the loop, the current source injects at the divider side
VPROBE fb_ea fb_div dc 0 ac 1
IPROBE 0 fb_div dc 0 ac 0

* load, with the bench current kept on a spare node for the control block
VSET set 0 {iload}
XLOAD vout 0 set tb_load
VKEEP keep 0 {iload}
RKEEP keep 0 1meg

.control
save vout fb_div fb_ea vprobe#branch vs#branch keep
op
let bench_load = v(keep)
set bench_load = "$&bench_load"

* light load, voltage then current injection
alter VSET dc=50u
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1k 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 1g

* bench load, voltage then current injection
alter VSET dc=$bench_load
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1k 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 1g

* loop gain at each load from the two injections
let light = -1/(1 - 1/(2*(ac1.v(fb_div)*(-ac2.vprobe#branch) - (-ac1.vprobe#branch)*ac2.v(fb_div)) - ac1.v(fb_div) - ac2.vprobe#branch))
let full = -1/(1 - 1/(2*(ac3.v(fb_div)*(-ac4.vprobe#branch) - (-ac3.vprobe#branch)*ac4.v(fb_div)) - ac3.v(fb_div) - ac4.vprobe#branch))
let light_db = db(light)
let full_db = db(full)
let full_phase = 180/pi*cph(full)
let light_phase = 180/pi*cph(light)
meas ac ugf_light when light_db=0 cross=1
meas ac ugf_full when full_db=0 cross=1
meas ac phase_full find full_phase at=ugf_full
meas ac dc_gain_db find full_db at=1e3
let pm_deg = 180 + phase_full
let ugf_mhz = ugf_full/1e6
let ugf_ratio = ugf_full/ugf_light
print pm_deg ugf_mhz ugf_ratio dc_gain_db

* curves for the datasheet
wrdata loop_gain.txt light_db light_phase full_db full_phase

* operating point at the bench load
op
let vout_op = v(vout)
let ignd_op_ua = (-i(vs) - v(keep))*1e6
print vout_op ignd_op_ua
.endc
.end
