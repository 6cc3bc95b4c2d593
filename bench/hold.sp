* Kreslo READY through a load step, sequencer RTL in d_cosim with the macro

.include macro.inc
.include sg13g2_stdcell.spice
.include tb.inc
.param vdd=1.2 iload=2m ilight=50u
.param trst=100n ten=305n tstep=6.305u tstop=16.305u
.csparam vdd_level={vdd}
.csparam ten_s={ten}
.csparam tstep_s={tstep}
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

* macro, light load, then 1 us ramps to full load and back
* The step starts 6 us after enable, past the 5 us wake-up limit, so READY is high before it.
* The load starts from zero after the operating point, as in the wake-up bench.
XDUT vdd 0 vref bias_en clamp_n vout pg_macro kreslo_ldo
VSET set 0 PWL(0 0 {trst} {ilight} {tstep} {ilight} {tstep+1u} {iload} {tstep+6u} {iload} {tstep+7u} {ilight})
XLOAD vout 0 set tb_load

.tran 1n {tstop}

.control
save vout ready pg_macro
run

* levels before enable and at the step
let t_pre = ten_s - 5n
meas tran vout_pre find v(vout) at=$&t_pre
meas tran ready_step find v(ready) at=$&tstep_s
print vout_pre

* lowest READY, PG and VOUT from the step to the end
meas tran ready_low min v(ready) from=$&tstep_s to=$&tstop_s
meas tran pg_low min v(pg_macro) from=$&tstep_s to=$&tstop_s
meas tran vout_min min v(vout) from=$&tstep_s to=$&tstop_s
let ready_pre = ready_step/vdd_level
let ready_min = ready_low/vdd_level
let pg_min = pg_low/vdd_level
print ready_pre ready_min pg_min vout_min
.endc
.end
