* Kreslo model bench, error amplifier noise

.include tb.inc
.param vdd=1.08 fb=0.75 isense=6u leakage=0 pgtap=0.873

* supply through 1 ohm, reference through 1 kOhm, taps forced
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 0.75
RR vr vref 1k
VFB fb 0 dc {fb} ac 1
VPT pgtap 0 {pgtap}

* amplifier with its bias and power-good comparator, enabled and released as in the macro
XEN en vdd vdd 0 tb_ctl
XCL clamp_n vdd vdd 0 tb_ctl
XBIAS vdd 0 en ib_ea ib_pg ldo_bias
XEA vdd 0 en clamp_n pg ib_ea vref fb gate isns cc ldo_ea
XPG vdd 0 en ib_pg vref pgtap pg ldo_pg
XPGL pgbuf pg vdd 0 sg13g2_buf_2
ISN 0 isns {isense}
ILK 0 gate {leakage}

* Cc from CC to ground, where VOUT stands in the loop
* Above the bottom fingers' pole the buffer's own noise reaches GATE through it, as in the macro.
XCC cc 0 cap_cmim w=35u l=35u

.control
set wr_singlescale
set wr_vecnames
op
print v(gate)

* input-referred at FB, output open
noise v(gate) vfb dec 20 10 1meg
setplot noise1
wrdata ea_noise.txt inoise_spectrum
.endc
.end
