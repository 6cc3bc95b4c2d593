* Kreslo power-good comparator

.subckt ldo_pg VDD VSS EN IB VREF PGTAP PG

* enable inverter, minimum size
XENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* mirror header
* 6u/0.5u drops under 5 mV at 2 uA, which XO turns into under 0.2 mV of offset.
XHDR VDDP ENB VDD VDD sg13_lv_pmos w=6u l=0.5u

* power-down pull-downs
* With the mirror's supply cut, every node of the pair and mirror sits at 0 V, so none floats on
* leakage and no path opens through the pair whatever PGTAP and VREF do. OA low turns XO on, so
* PG stays low while the tail starts. XOFFG holds PG low directly, because the macro's operating
* point at ss, -40 C and 1.2 V did not converge with PG held only through OA.
XOFFI IB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFV VDDP ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFD DA ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFA OA ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFL LS ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOFFG PG ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* bias diode and tail, 1 : 1
* 1u/2u units carry 0.5 uA each, and the tail keeps over 0.35 V of Vds at every corner.
XD1 IB IB VSS VSS sg13_lv_nmos w=1u l=2u
XD2 IB IB VSS VSS sg13_lv_nmos w=1u l=2u
XD3 IB IB VSS VSS sg13_lv_nmos w=1u l=2u
XD4 IB IB VSS VSS sg13_lv_nmos w=1u l=2u
XT1 TAIL IB VSS VSS sg13_lv_nmos w=1u l=2u
XT2 TAIL IB VSS VSS sg13_lv_nmos w=1u l=2u
XT3 TAIL IB VSS VSS sg13_lv_nmos w=1u l=2u
XT4 TAIL IB VSS VSS sg13_lv_nmos w=1u l=2u

* input pair, PGTAP on the diode side
* The PGTAP device stays saturated in both states, so the divider tap sees no triode or Miller
* capacitance. 25 um2 each for 1.1 mV of pair sigma, 1.15 mV in all. L = 5u raises Vgs, so the
* pair keeps 0.2 V of Vds with its inputs at 0.75 V and VDD at 1.08 V.
XIP DA PGTAP TAIL VSS sg13_lv_nmos w=5u l=5u
XIR OA VREF TAIL VSS sg13_lv_nmos w=5u l=5u

* mirror load
* W/L near 5 keeps Vsg under 0.46 V at ss and 1.08 V, and 30 um2 keeps its share of the offset
* small.
XLD DA DA VDDP VDD sg13_lv_pmos w=12u l=2.5u
XLO OA DA VDDP VDD sg13_lv_pmos w=12u l=2.5u

* gain stage, OB low when PGTAP is above VREF
* XO has half the W/L of XLO at a quarter of the tail, so it trips near OA = DA. Its 2.4 um2 of
* gate holds the tunnelling current small while OA is held low.
XO OB OA VDD VDD sg13_lv_pmos w=2.4u l=1u

* load, switch on top
* A long off NMOS leaks about 13 nA at W/L 0.5 and ff, 105 C, a minimum-L one about 1.5 nA, so
* the switch takes the full VDD while XL sits at 0 V.
XLS OB EN LS VSS sg13_lv_nmos w=0.5u l=0.13u
XL LS IB VSS VSS sg13_lv_nmos w=1u l=2u

* output inverter
* Small and long-L PMOS, so it leaks under 1 nA while PG is low at ff, 105 C.
XOUTP PG OB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XOUTN PG OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire loads
XCI IB VSS cparasitic c=5f
XCO PG VSS cparasitic c=5f
.ends
