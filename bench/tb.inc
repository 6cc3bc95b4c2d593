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
