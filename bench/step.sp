* Kreslo load step, 50 uA to 2 mA with 1 us edges

.include macro.inc
.include tb.inc
.param vdd=1.2

* supply and reference
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k

* enable at 0.2 us, clamp release at 1.6 us
VEN ens 0 pwl(0 0 0.2u 0 0.2002u {vdd})
VCL cls 0 pwl(0 0 1.6u 0 1.6002u {vdd})
XEN en ens vdd 0 tb_ctl
XCL clamp_n cls vdd 0 tb_ctl

* macro and power-good buffer
XDUT vdd 0 vref en clamp_n vout pg kreslo_ldo
XPGL pgbuf pg vdd 0 sg13g2_buf_2

* load steps up at 6 us and down at 12 us
VSET set 0 pwl(0 50u 6u 50u 7u 2m 12u 2m 13u 50u)
XLOAD vout 0 set tb_load

.tran 2n 18u

.control
save vout set
run
meas tran vout_before_en find v(vout) at=0.19u
meas tran vout_light avg v(vout) from=5.5u to=6u
meas tran vout_low min v(vout) from=6u to=12u
meas tran vout_full avg v(vout) from=11.5u to=12u
meas tran vout_high max v(vout) from=12u to=18u
let undershoot_mv = (vout_light - vout_low)*1000
let overshoot_mv = (vout_high - vout_full)*1000
print undershoot_mv overshoot_mv

* waveform for the datasheet
wrdata step_wave.txt v(vout) v(set)
.endc
.end
