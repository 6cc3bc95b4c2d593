* Kreslo output noise by source, 10 Hz to 1 MHz

.include macro.inc
.include tb.inc
.param vdd=1.2 iload=2m

* supply, reference and controls
VS vs 0 {vdd}
RS vs vdd 1
VR vr 0 dc 0.75 ac 1
RR vr vref 1k
VEN ens 0 {vdd}
VCL cls 0 {vdd}
XEN en ens vdd 0 tb_ctl
XCL clamp_n cls vdd 0 tb_ctl

* macro, power-good buffer and load
XDUT vdd 0 vref en clamp_n vout pg kreslo_ldo
XPGL pgbuf pg vdd 0 sg13g2_buf_2
VSET set 0 {iload}
XLOAD vout 0 set tb_load

.control
op
print v(vout)

* One point a summary gives every source's own integral in noise2.
noise v(vout) vr dec 20 10 1meg 1
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

* Write the entries to a file, because they are thousands of lines and many names hold spaces.
print all > noise_split.txt
.endc
.end
