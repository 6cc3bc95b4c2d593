* Kreslo bias start-up

.include macro.inc
.include tb.inc
.param vdd=1.2
.param ten=0.3u tstop=3u
.csparam vdd_level={vdd}
.csparam ten_s={ten}
.csparam tstop_s={tstop}

* supply and reference
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k

* enable through a kit buffer
VEN ens 0 PWL(0 0 {ten} 0 {ten+0.2n} {vdd})
XEN en ens vdd 0 tb_ctl

* bias with its outputs through 0 V ammeters
XBIAS vdd 0 en ib_ea_src ib_pg_src ldo_bias
VIEA ib_ea_src ib_ea 0
VIPG ib_pg_src ib_pg 0

* loads as they sit during the settle count, with the pass clamped
VCL cls 0 0
XCL clamp_n cls vdd 0 tb_ctl
XEA vdd 0 en clamp_n pg ib_ea vref fb gate isns cc ldo_ea
XPASS vdd 0 gate clamp_n isns vout cc ldo_pass
XDIV vout pgtap fb 0 ldo_div
VSET set 0 2m
XLOAD vout 0 set tb_load
XPG vdd 0 en ib_pg vref pgtap pg ldo_pg
XPGL pgbuf pg vdd 0 sg13g2_buf_2

.tran 0.5n {tstop}

.control
save v(en) i(viea) i(vipg)
run

* read the currents before enable and at the end
let t_pre = ten_s - 5n
let t_tail = tstop_s - 0.3u
meas tran ib_ea_pre find i(viea) at=$&t_pre
meas tran ib_ea_fin avg i(viea) from=$&t_tail to=$&tstop_s
meas tran ib_pg_fin avg i(vipg) from=$&t_tail to=$&tstop_s
let ib_ea_pre_ua = ib_ea_pre*1e6
let ib_ea_ua = ib_ea_fin*1e6
let ib_pg_ua = ib_pg_fin*1e6
print ib_ea_pre_ua ib_ea_ua ib_pg_ua

* time enable where the buffer output crosses VDD/2
let half = vdd_level/2
meas tran t_en when v(en)=$&half rise=1

* Measure each edge of the 5 % band only where the current reached it. A monotonic rise never
* crosses the upper edge, and a failed measure would leave a stale value behind.
let band_low = 0.95*ib_ea_fin
let band_high = 1.05*ib_ea_fin
meas tran ib_peak max i(viea) from=$&ten_s to=$&tstop_s
let t_low = 0
let t_high = 0
if ib_peak gt band_low
  meas tran t_low when i(viea)=$&band_low cross=last
end
if ib_peak gt band_high
  meas tran t_high when i(viea)=$&band_high cross=last
end

* print the settling time only where the current ends inside the band
let t_last = tstop_s - 1n
meas tran ib_end find i(viea) at=$&t_last
let settled = (ib_end gt band_low) and (ib_end lt band_high) and (ib_ea_fin gt 0)
if settled
  let settle_us = (max(t_low, t_high) - t_en)*1e6
  print settle_us
else
  echo "start: IB_EA did not end inside its band, so no figure is printed"
end
.endc
.end
