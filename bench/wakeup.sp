* Kreslo wake-up, sequencer RTL in d_cosim with the macro

.include macro.inc
.include sg13g2_stdcell.spice
.include tb.inc
.param vdd=1.2 iload=2m
.param trst=100n ten=305n tstop=6.4u
.csparam vdd_level={vdd}
.csparam ten_s={ten}
.csparam tstop_s={tstop}

* supply, reference and clock
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k
VCLK clks 0 PULSE(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
RCLK clks clk 100

* reset, then enable between clock edges
VRST rsts 0 PWL(0 0 {trst} 0 {trst+0.2n} {vdd})
VEN ens 0 PWL(0 0 {ten} 0 {ten+0.2n} {vdd})
XRST rst_n rsts vdd 0 tb_ctl
XEN en ens vdd 0 tb_ctl

* sequencer and its buffers
XSEQ clk rst_n en pg_macro bias_en clamp_n ready timeout vdd 0 tb_seq_rtl

* macro and load
* The load is ramped up from zero after the operating point, which does not converge at ss_cold
* with 2 mA already set against the clamped pass. At VOUT = 0 the load draws nothing either way.
XDUT vdd 0 vref bias_en clamp_n vout pg_macro kreslo_ldo
VSET set 0 PWL(0 0 {trst} {iload})
XLOAD vout 0 set tb_load

.tran 1n {tstop}

.control
save vout ready timeout en clamp_n pg_macro
run

* levels before enable and at the end
let t_pre = ten_s - 5n
let t_end = tstop_s - 20n
let half = vdd_level/2
meas tran vout_pre find v(vout) at=$&t_pre
meas tran vout_end avg v(vout) from=$&t_end to=$&tstop_s
meas tran ready_end find v(ready) at=$&tstop_s
meas tran ready_peak max v(ready) from=$&ten_s to=$&tstop_s
meas tran timeout_peak max v(timeout) from=$&ten_s to=$&tstop_s
meas tran vout_peak max v(vout) from=$&ten_s to=$&tstop_s

* flags
let ready_rose = ready_peak gt half
let timeout_rose = timeout_peak gt half
echo "ready = $&ready_rose"
echo "timeout = $&timeout_rose"
print vout_pre vout_end

* waveform for the datasheet
wrdata wakeup_wave.txt v(vout) v(ready) v(en)

* Measure an edge of the band only where VOUT reached it, because a monotonic rise never
* crosses the upper edge and a failed measure would leave a stale value behind.
let band_low = 0.882
let band_high = 0.918
let t_low = 0
let t_high = 0
let t_ready = 0
if (vout_peak gt band_low) and (vout_pre lt band_low)
  meas tran t_low when v(vout)=$&band_low cross=last
end
if vout_peak gt band_high
  meas tran t_high when v(vout)=$&band_high cross=last
end

* The output from READY on is measured only where READY rose, for the same reason.
if ready_rose
  meas tran t_ready when v(ready)=$&half rise=last
  meas tran vout_ready_min min v(vout) from=$&t_ready to=$&tstop_s
  meas tran vout_ready_max max v(vout) from=$&t_ready to=$&tstop_s
else
  echo "wakeup: READY did not rise, so no output from READY on is printed"
end

* wake-up, only with VOUT ending in the band and READY ending high
let settled = (vout_end gt band_low) and (vout_end lt band_high) and (ready_end gt half)
if settled
  let band_us = (max(t_low, t_high) - ten_s)*1e6
  let ready_us = (t_ready - ten_s)*1e6
  let wakeup_us = max(band_us, ready_us)
  print band_us ready_us wakeup_us
else
  echo "wakeup: VOUT did not end in the band with READY high, so no figure is printed"
end

* clamp release to power-good, the soft start's share of the wake-up
meas tran clamp_peak max v(clamp_n) from=$&ten_s to=$&tstop_s
meas tran pg_peak max v(pg_macro) from=$&ten_s to=$&tstop_s
if (clamp_peak gt half) and (pg_peak gt half)
  meas tran t_release when v(clamp_n)=$&half rise=1 td=$&ten_s
  meas tran t_pg when v(pg_macro)=$&half rise=1 td=$&t_release
  let release_to_pg_us = (t_pg - t_release)*1e6
  print release_to_pg_us
else
  echo "wakeup: the clamp or PG never rose, so no release-to-PG time is printed"
end
if timeout_rose
  meas tran t_timeout when v(timeout)=$&half rise=1 td=$&ten_s
  let timeout_us = (t_timeout - ten_s)*1e6
  print timeout_us
end

* A TIMEOUT in a wake-up that meets the specification's 5 us is a false fault flag.
let wakeup_limit_us = 5
let false_timeout = 0
if settled
  if timeout_rose and (wakeup_us le wakeup_limit_us)
    let false_timeout = 1
  end
end
print false_timeout
.endc
.end
