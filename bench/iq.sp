* Kreslo ground current

.include macro.inc
.include tb.inc
.param vdd=1.2 iload=2m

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

* macro on its own supply branch, so the buffers' current is not counted
XDUT vdda 0 vref en clamp_n vout pg kreslo_ldo
VMEAS vdd vdda 0
XPGL pgbuf pg vdd 0 sg13g2_buf_2
VSET set 0 {iload}
VLOAD vout vload 0
XLOAD vload 0 set tb_load

.tran 2n 10u
.meas tran vout_before_en find v(vout) at=0.19u
.meas tran isupply avg i(vmeas) from=8u to=10u
.meas tran iload_drawn avg i(vload) from=8u to=10u
.meas tran ignd_ua param='(isupply - iload_drawn)*1e6'
.end
