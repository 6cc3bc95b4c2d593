* Kreslo READY through a load step, sequencer RTL in d_cosim with the macro

.include macro.inc
.include sg13g2_stdcell.spice
.include tb.inc
.param vdd=1.2 iload=2m ilight=50u
.param trst=100n ten=305n tstep=4.305u tstop=14.305u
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

* sequencer
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/kreslo_seq.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
AIN [clk rst_n en pg] [clk_d rst_d en_d pg_d] to_logic
ASEQ [clk_d rst_d en_d pg_d] [bias_d clamp_d ready_d timeout_d] seq_cosim
AOUT [bias_d clamp_d ready_d timeout_d] [bias_a clamp_a ready_a timeout_a] to_analog

* kit buffers between the logic and the macro
XBIAS bias_en bias_a vdd 0 tb_ctl
XCLAMP clamp_n clamp_a vdd 0 tb_ctl
XREADY ready ready_a vdd 0 tb_ctl
XTIMEOUT timeout timeout_a vdd 0 tb_ctl
XPG pg pg_macro vdd 0 sg13g2_buf_2

* macro, light load, then 1 us ramps to full load and back
* The load starts from zero after the operating point, as in the wake-up bench.
XDUT vdd 0 vref bias_en clamp_n vout pg_macro kreslo_ldo
VSET set 0 PWL(0 0 {trst} {ilight} {tstep} {ilight} {tstep+1u} {iload} {tstep+6u} {iload} {tstep+7u} {ilight})
XLOAD vout 0 set tb_load

.tran 1n {tstop}

.control
save vout ready pg
run

* levels before enable and at the step
let t_pre = ten_s - 5n
meas tran vout_pre find v(vout) at=$&t_pre
meas tran ready_step find v(ready) at=$&tstep_s
print vout_pre

* lowest READY, PG and VOUT from the step to the end
meas tran ready_low min v(ready) from=$&tstep_s to=$&tstop_s
meas tran pg_low min v(pg) from=$&tstep_s to=$&tstop_s
meas tran vout_min min v(vout) from=$&tstep_s to=$&tstop_s
let ready_pre = ready_step/vdd_level
let ready_min = ready_low/vdd_level
let pg_min = pg_low/vdd_level
print ready_pre ready_min pg_min vout_min
.endc
.end
