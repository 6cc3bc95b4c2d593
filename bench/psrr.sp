* Kreslo supply rejection at 100 kHz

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

.ac dec 20 1k 10meg
.meas ac vout_op find v(vout) at=1k
.meas ac gain_100k find vdb(vout) at=100k
.meas ac psrr_db param='-gain_100k'
.end
