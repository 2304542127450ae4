.subckt sink VDD VSS PBIAS PDH IIN OUT SEG0 SEG1 SEG2 SEG3

* NCAS BIAS
XMPB PBSW PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1  $ 5 uA, one reference unit
XMPBS NCAS PDH PBSW VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ switch, 5 uA
* The replica's body is on VSS like the cascodes' own, because the layout has
* no isolated p-well.
XMNB2 NCAS NCAS NB VSS sg13_hv_nmos w=8u l=0.7u ng=1  $ cascode replica, near the unit density at 190 uA
XMNB1 NB NCAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1  $ triode, sets about 0.23 V on the mirror drains at 190 uA
XMNCPD NCAS PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ pull-down, no DC current
XCNCAS NCAS VSS cap_cmim w=35u l=35u  $ 1.8 pF, limits the dip when a segment turns on

* INPUT UNIT
* IIN is also the mirror gate line.
XMMI XI IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24  $ mirror unit, low saturation voltage at 190 uA
XMCI IIN NCAS XI VSS sg13_hv_nmos w=120u l=0.7u ng=12  $ cascode unit, 0.45 V compliance at 190 uA
XMGPD IIN PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT SEGMENTS
* The switches to NCAS are long so that the cascode gates rise over about
* 100 ns. A fast edge kicks the mirror gate through the drains of the new
* units and the output overshoots.

XMSP0 SEGB0 SEG0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ logic, minimum length
XMSN0 SEGB0 SEG0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSON0 CG0 SEG0 NCAS VSS sg13_hv_nmos w=0.5u l=8u ng=1  $ weak, gate rise of about 100 ns
XMSOFF0 CG0 SEGB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ switch to VSS
XMM0 X0 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24  $ mirror unit, as input
XMC0 OUT CG0 X0 VSS sg13_hv_nmos w=120u l=0.7u ng=12  $ cascode unit, as input

XMSP1 SEGB1 SEG1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSN1 SEGB1 SEG1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSON1 CG1 SEG1 NCAS VSS sg13_hv_nmos w=0.5u l=8u ng=1
XMSOFF1 CG1 SEGB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMM1 X1 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC1 OUT CG1 X1 VSS sg13_hv_nmos w=120u l=0.7u ng=12
XMM2 X2 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC2 OUT CG1 X2 VSS sg13_hv_nmos w=120u l=0.7u ng=12
XMM3 X3 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC3 OUT CG1 X3 VSS sg13_hv_nmos w=120u l=0.7u ng=12

XMSP2 SEGB2 SEG2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSN2 SEGB2 SEG2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSON2 CG2 SEG2 NCAS VSS sg13_hv_nmos w=0.5u l=8u ng=1
XMSOFF2 CG2 SEGB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMM4 X4 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC4 OUT CG2 X4 VSS sg13_hv_nmos w=120u l=0.7u ng=12
XMM5 X5 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC5 OUT CG2 X5 VSS sg13_hv_nmos w=120u l=0.7u ng=12
XMM6 X6 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC6 OUT CG2 X6 VSS sg13_hv_nmos w=120u l=0.7u ng=12

XMSP3 SEGB3 SEG3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSN3 SEGB3 SEG3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSON3 CG3 SEG3 NCAS VSS sg13_hv_nmos w=0.5u l=8u ng=1
XMSOFF3 CG3 SEGB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMM7 X7 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC7 OUT CG3 X7 VSS sg13_hv_nmos w=120u l=0.7u ng=12
XMM8 X8 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC8 OUT CG3 X8 VSS sg13_hv_nmos w=120u l=0.7u ng=12
XMM9 X9 IIN VSS VSS sg13_hv_nmos w=240u l=1u ng=24
XMC9 OUT CG3 X9 VSS sg13_hv_nmos w=120u l=0.7u ng=12

.ends sink
