* Kreslo model bench, feedback divider

.param vout=0.9

* output forced, both taps open as at the amplifier and comparator gates
VO vout 0 dc {vout} ac 1
XDIV vout pgtap fb 0 ldo_div

.control
set wr_singlescale
set wr_vecnames
op
let beta = v(fb)/v(vout)
let tap = v(pgtap)/v(vout)
let r_div = -v(vout)/i(vo)
print beta tap r_div

* noise at FB with the output held
noise v(fb) vo dec 20 10 1meg
setplot noise1
wrdata div_noise.txt onoise_spectrum
.endc
.end
