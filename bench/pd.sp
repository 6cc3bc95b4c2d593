* Kreslo power-down current, routed sequencer with the clock running

.include macro.inc
.include ../build/seq/kreslo_seq_routed.spice
.include sg13g2_stdcell.spice
.include tb.inc
.param vdd=1.2
.param trst=100n tstart=0.5u tstop=1.5u

* supply, reference and clock
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k
VCLK clks 0 PULSE(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
RCLK clks clk 100

* reset pulse, enable held low
VRST rsts 0 PWL(0 0 {trst} 0 {trst+0.2n} {vdd})
VEN ens 0 0
XRST rst_n rsts vdd 0 tb_ctl
XEN en ens vdd 0 tb_ctl

* routed sequencer on the macro's supply, through an ammeter
VSEQ vdd vdd_seq 0
XSEQ clk rst_n en pg bias_a clamp_a ready_a timeout_a vdd_seq 0 kreslo_seq_routed

* kit buffers between the logic and the macro
XBIAS bias_en bias_a vdd 0 tb_ctl
XCLAMP clamp_n clamp_a vdd 0 tb_ctl
XREADY ready ready_a vdd 0 tb_ctl
XTIMEOUT timeout timeout_a vdd 0 tb_ctl
XPG pg pg_macro vdd 0 sg13g2_buf_2

* macro, no load current
XDUT vdd 0 vref bias_en clamp_n vout pg_macro kreslo_ldo
VSET set 0 0
XLOAD vout 0 set tb_load

* The window holds a whole number of clock periods, so the clock gate's charge per cycle is
* counted exactly.
.tran 1n {tstop}
.save i(vs) i(vseq) v(vout) v(bias_en) v(clamp_n)

* supply current, the sequencer's share and levels in the window
.meas tran ivdd avg i(vs) from={tstart} to={tstop}
.meas tran ipd_ua param='-ivdd*1e6'
.meas tran iseq avg i(vseq) from={tstart} to={tstop}
.meas tran iseq_ua param='iseq*1e6'
.meas tran vout_off avg v(vout) from={tstart} to={tstop}
.meas tran bias_en_max max v(bias_en) from={tstart} to={tstop}
.meas tran clamp_n_max max v(clamp_n) from={tstart} to={tstop}

.end
