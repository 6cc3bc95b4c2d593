* Kreslo regulation, power-good and mismatch

.include macro.inc
.include tb.inc
.param vdd=1.2 iload=2m

* supply and reference
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k

* enable at 0.2 us, clamp release at 1.6 us, as the sequencer orders them
VEN ens 0 pwl(0 0 0.2u 0 0.2002u {vdd})
VCL cls 0 pwl(0 0 1.6u 0 1.6002u {vdd})
XEN en ens vdd 0 tb_ctl
XCL clamp_n cls vdd 0 tb_ctl

* macro, power-good into a kit buffer, and the load
XDUT vdd 0 vref en clamp_n vout pg kreslo_ldo
XPGL pgbuf pg vdd 0 sg13g2_buf_2
VSET set 0 {iload}
XLOAD vout 0 set tb_load

.tran 2n 10u
.meas tran vout_before_en find v(vout) at=0.19u
.meas tran vout avg v(vout) from=8u to=10u
.meas tran vout_ripple pp v(vout) from=8u to=10u
.meas tran pg_v avg v(pg) from=8u to=10u
.meas tran vdd_v avg v(vdd) from=8u to=10u
.meas tran pg_ratio param='pg_v/vdd_v'
.end
