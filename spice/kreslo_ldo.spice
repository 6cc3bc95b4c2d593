* Kreslo macro

.include kreslo_core.spice

.subckt kreslo_ldo VDD VSS VREF EN_BIAS CLAMP_N VOUT PG
XCORE VDD VSS VREF EN_BIAS CLAMP_N VOUT PG FB FB kreslo_core
.ends
