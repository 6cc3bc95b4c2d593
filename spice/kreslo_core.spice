* Kreslo core with the feedback net split

.subckt kreslo_core VDD VSS VREF EN_BIAS CLAMP_N VOUT PG FB_DIV FB_EA
XBIAS VDD VSS EN_BIAS IB_EA IB_PG ldo_bias
XEA VDD VSS EN_BIAS CLAMP_N PG IB_EA VREF FB_EA GATE ISNS CC ldo_ea
XPASS VDD VSS GATE CLAMP_N ISNS VOUT CC ldo_pass
XDIV VOUT PGTAP FB_DIV VSS ldo_div
XPG VDD VSS EN_BIAS IB_PG VREF PGTAP PG ldo_pg
.ends
