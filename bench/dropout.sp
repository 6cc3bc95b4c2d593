* Kreslo dropout at the bench load

.include macro.inc
.include tb.inc
.param vdd=1.08 iload=2m

* supply held at 1.2 V, then ramped down 8 mV/us to 0.2 V under the corner's supply
VS vs 0 pwl(0 1.2 5u 1.2 45u {vdd-0.2})
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k

* enable at 0.2 us, clamp release at 1.6 us
VEN ens 0 pwl(0 0 0.2u 0 0.2002u 1.2)
VCL cls 0 pwl(0 0 1.6u 0 1.6002u 1.2)
XEN en ens vdd 0 tb_ctl
XCL clamp_n cls vdd 0 tb_ctl

* macro, power-good buffer and load
XDUT vdd 0 vref en clamp_n vout pg kreslo_ldo
XPGL pgbuf pg vdd 0 sg13g2_buf_2
VSET set 0 {iload}
XLOAD vout 0 set tb_load

.tran 5n 45u

.control
save vout vdd
run
meas tran vout_before_en find v(vout) at=0.19u
meas tran vout_ref avg v(vout) from=4u to=5u

* Search from the start of the supply ramp, because a start-up ring before it would read as
* dropout. A crossing with the supply still near 1.2 V is no dropout point.
let threshold = 0.99*vout_ref
meas tran t_drop when v(vout)=$&threshold fall=1 from=5u
meas tran vdd_drop find v(vdd) at=t_drop
meas tran vout_drop find v(vout) at=t_drop
if vdd_drop lt 1.19
  let dropout_mv = (vdd_drop - vout_drop)*1000
  print dropout_mv
else
  echo "dropout: the output fell 1 % with the supply at $&vdd_drop V, above 1.19 V, so no figure is printed"
end
.endc
.end
