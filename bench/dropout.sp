* Kreslo dropout at the bench load

.include macro.inc
.include tb.inc
.param iload=2m

* supply held at 1.2 V until 10 us, then ramped down 8 mV/us to 0.8 V
* The ramp ends at a fixed 0.8 V, below the dropout point at every corner, so that the 1 % fall is
* reached whatever supply the corner names.
VS vs 0 pwl(0 1.2 10u 1.2 60u 0.8)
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

.tran 5n 60u

.control
save vout vdd pg
run
meas tran vout_before_en find v(vout) at=0.19u

* reference at 1.2 V over the last 2 us before the ramp
meas tran vout_ref avg v(vout) from=8u to=10u
meas tran vout_ref_pp pp v(vout) from=8u to=10u
meas tran vdd_ref avg v(vdd) from=8u to=10u
meas tran pg_ref min v(pg) from=8u to=10u

* Take the reference only from a settled output. The soft start ends near 4.3 us at ss_cold, and a
* window on its tail puts the threshold too low and the figure too small.
let pg_high = pg_ref gt 0.9*vdd_ref
let vout_still = vout_ref_pp lt 1e-3
let settled = pg_high and vout_still

* Search from the start of the ramp, because a start-up ring before it would read as dropout.
* t_drop keeps its 0 when the output never falls 1 %.
let threshold = 0.99*vout_ref
let t_drop = 0
meas tran t_drop when v(vout)=$&threshold fall=1 from=10u

* figure, only from a settled reference and a crossing below 1.19 V of supply
if settled = 0
  echo "dropout: the output was not settled at 1.2 V (PG $&pg_ref V, VOUT moved $&vout_ref_pp V over 8 to 10 us), so no figure is printed"
else
  if t_drop = 0
    echo "dropout: the output never fell 1 % below $&vout_ref V on the ramp to 0.8 V, so no figure is printed"
  else
    meas tran vdd_drop find v(vdd) at=t_drop
    meas tran vout_drop find v(vout) at=t_drop
    if vdd_drop lt 1.19
      let dropout_mv = (vdd_drop - vout_drop)*1000
      print dropout_mv
    else
      echo "dropout: the output fell 1 % with the supply at $&vdd_drop V, above 1.19 V, so no figure is printed"
    end
  end
end
.endc
.end
