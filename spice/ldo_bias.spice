* Kreslo bias

.subckt ldo_bias VDD VSS EN IB_EA IB_PG

* enable inverter, minimum size
* Minimum-L NMOS leaks least in this kit (halo), about 1 nA off at ff, 105 C.
XENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* supply header
* 2u/0.5u drops 15 to 40 mV and leaks about 3 nA off at ff, 105 C. Every PMOS sits on VDDI,
* so the drop moves no ratio.
XHDR VDDI ENB VDD VDD sg13_lv_pmos w=2u l=0.5u

* power-down pull-downs
* They hold every core node at 0 V while EN is low, so no node floats on leakage alone and the
* operating point converges at ss, -40 C. Each start is then a hard start from PB = 0.
XOFFI VDDI ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFP PB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFA NA ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFX KICK ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PMOS mirror, 0.5 uA per unit
* 1.5u/3u units keep PB light enough for a fast start, and an output moves under 1 % per 0.3 V
* of drain swing.
XP1A NA PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XP1B NA PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XP2A PB PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XP2B PB PB VDDI VDD sg13_lv_pmos w=1.5u l=3u

* beta multiplier, K = 4
* 12u/1.5u units sit in weak inversion at 1 uA, so I = n Vt ln(4)/R and gm = ln(4)/R.
* 18 um2 here and 4.5 um2 per PMOS unit hold the output's mismatch sigma near 4 %.
XM1 NB NB VSS VSS sg13_lv_nmos w=12u l=1.5u
XM2A D2 NB NR VSS sg13_lv_nmos w=12u l=1.5u
XM2B D2 NB NR VSS sg13_lv_nmos w=12u l=1.5u
XM2C D2 NB NR VSS sg13_lv_nmos w=12u l=1.5u
XM2D D2 NB NR VSS sg13_lv_nmos w=12u l=1.5u

* cascodes, four on the M2 side
* With XC2 four times XC1, D2 sits one I R above NB and M2 sees the Vds of XM1. Without the
* cascodes the drain of M2 follows VDD, and the current moves 9 % over 1.08 to 1.32 V, not 2 %.
XC1 NA NA NB VSS sg13_lv_nmos w=2u l=0.5u
XC2A PB NA D2 VSS sg13_lv_nmos w=2u l=0.5u
XC2B PB NA D2 VSS sg13_lv_nmos w=2u l=0.5u
XC2C PB NA D2 VSS sg13_lv_nmos w=2u l=0.5u
XC2D PB NA D2 VSS sg13_lv_nmos w=2u l=0.5u

* rppd, about 43 kOhm
* 168 squares set 1 uA per branch at tt. gm then follows rppd alone (+170 ppm/K, 2.5 % over
* -40 to 105 C), while the current rises with absolute temperature.
XR NR VSS VSS rppd w=0.5u l=16.4u b=4

* start-up
* XSUP sources about 0.14 uA into KICK, and XSUS, a copy of XM1, sinks up to the branch current.
* Until the branch carries more than XSUP, KICK stays high and XSUK pulls current from PB into NA.
* Sensing NA instead fails at ss, -40 C, because the stacked diodes still hold 0.34 V at a few nA.
XSUP KICK VSS VDDI VDD sg13_lv_pmos w=0.15u l=40u
XSUS KICK NB VSS VSS sg13_lv_nmos w=12u l=1.5u
XSUK PB KICK NA VSS sg13_lv_nmos w=0.5u l=0.5u

* outputs, 4 units each, 2 uA at tt
XEA1 IB_EA PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XEA2 IB_EA PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XEA3 IB_EA PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XEA4 IB_EA PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XPG1 IB_PG PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XPG2 IB_PG PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XPG3 IB_PG PB VDDI VDD sg13_lv_pmos w=1.5u l=3u
XPG4 IB_PG PB VDDI VDD sg13_lv_pmos w=1.5u l=3u

* wire loads
XCEA IB_EA VSS cparasitic c=5f
XCPG IB_PG VSS cparasitic c=5f
.ends
