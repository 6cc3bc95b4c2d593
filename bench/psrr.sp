* Kreslo supply rejection, 1 kHz to 100 MHz

.include macro.inc
.include tb.inc
.param vdd=1.2 iload=2m

* supply with the ripple, reference and controls
VS vs 0 dc {vdd} ac 1
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k
VEN ens 0 {vdd}
VCL cls 0 {vdd}
XEN en ens vdd 0 tb_ctl
XCL clamp_n cls vdd 0 tb_ctl

* macro, power-good buffer and load
XDUT vdd 0 vref en clamp_n vout pg kreslo_ldo
XPGL pgbuf pg vdd 0 sg13g2_buf_2
VSET set 0 {iload}
XLOAD vout 0 set tb_load

.control
save vout vdd
op
let vout_op = v(vout)
print vout_op

* Take the gain from the macro's own supply pin, so the 1 ohm source does not count as rejection.
ac dec 40 1k 100meg
let gain_db = db(v(vout)/v(vdd))
meas ac gain_100k find gain_db at=100k
meas ac gain_1meg find gain_db at=1meg
meas ac gain_peak_low max gain_db from=1k to=20meg
meas ac gain_peak_high max gain_db from=20meg to=100meg
let psrr_db = -gain_100k
let psrr_1meg_db = -gain_1meg
let psrr_min_db = -gain_peak_low
let psrr_min_high_db = -gain_peak_high
print psrr_db psrr_1meg_db psrr_min_db psrr_min_high_db

* curve for the datasheet
wrdata psrr_curve.txt gain_db
.endc
.end
