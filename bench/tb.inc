* Kreslo bench parts

* load: 20 pF of MIM and a current that folds back below 0.3 V
.subckt tb_load OUT VSS SET
XC OUT VSS cap_cmim w=115.47u l=115.47u
BI OUT VSS I = v(SET) * min(1, v(OUT, VSS) / 0.3)
.ends

* control edge through 1 kOhm into a kit buffer
.subckt tb_ctl OUT SRC VDD VSS
R1 SRC A 1k
XB OUT A VDD VSS sg13g2_buf_2
.ends

* sequencer RTL in d_cosim, with kit buffers towards the macro and from its PG
* No bridge touches the macro. bias_en and clamp_n leave through tb_ctl, and PG enters through a
* kit buffer, so the analog blocks see real drivers and loads.
.subckt tb_seq_rtl CLK RST_N EN PG BIAS_EN CLAMP_N READY TIMEOUT VDD VSS
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/kreslo_seq.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
AIN [CLK RST_N EN PG_LOGIC] [clk_d rst_d en_d pg_d] to_logic
ASEQ [clk_d rst_d en_d pg_d] [bias_d clamp_d ready_d timeout_d] seq_cosim
AOUT [bias_d clamp_d ready_d timeout_d] [bias_a clamp_a ready_a timeout_a] to_analog
XBIAS BIAS_EN bias_a VDD VSS tb_ctl
XCLAMP CLAMP_N clamp_a VDD VSS tb_ctl
XREADY READY ready_a VDD VSS tb_ctl
XTIMEOUT TIMEOUT timeout_a VDD VSS tb_ctl
XPG PG_LOGIC PG VDD VSS sg13g2_buf_2
.ends
