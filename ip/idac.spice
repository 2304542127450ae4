.subckt idac VDAC VDD VSS PBIAS PDH TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 IOUT

* POWER-DOWN INVERTER
XMPDN PDHB PDH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ logic, minimum length
XMNDN PDHB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* CASCODE BIAS
XMPB PBSW PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1  $ 5 uA, one reference unit
XMPBS PCAS PDH PBSW VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ switch, 5 uA
XMNC PCAS PCAS VSS VSS sg13_hv_nmos w=20u l=1u ng=1  $ puts the unit drains near PBIAS at 3.3 V
XMNCPD PCAS PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ pull-down, no DC current
XCPCAS PCAS VSS cap_cmim w=18u l=18u  $ 0.5 pF, absorbs cascode gate charge

* UNIT CELLS
* The cascode gate is a NAND of THi and PDHB between VDAC and PCAS, so a unit
* is off whenever PDH is high and no gate in the array is left floating.

XMU0 S0 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3  $ 15 uA, three reference-unit fingers
XMC0 IOUT CG0 S0 VDAC sg13_hv_pmos w=10u l=1u ng=1  $ cascode, saturated up to 1.3 V on IOUT
XMON0 CG0 TH0 N0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN0 N0 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF0 CG0 TH0 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD0 CG0 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU1 S1 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC1 IOUT CG1 S1 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON1 CG1 TH1 N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN1 N1 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF1 CG1 TH1 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD1 CG1 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU2 S2 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC2 IOUT CG2 S2 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON2 CG2 TH2 N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN2 N2 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF2 CG2 TH2 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD2 CG2 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU3 S3 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC3 IOUT CG3 S3 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON3 CG3 TH3 N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN3 N3 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF3 CG3 TH3 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD3 CG3 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU4 S4 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC4 IOUT CG4 S4 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON4 CG4 TH4 N4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN4 N4 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF4 CG4 TH4 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD4 CG4 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU5 S5 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC5 IOUT CG5 S5 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON5 CG5 TH5 N5 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN5 N5 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF5 CG5 TH5 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD5 CG5 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU6 S6 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC6 IOUT CG6 S6 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON6 CG6 TH6 N6 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN6 N6 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF6 CG6 TH6 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD6 CG6 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU7 S7 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC7 IOUT CG7 S7 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON7 CG7 TH7 N7 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN7 N7 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF7 CG7 TH7 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD7 CG7 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU8 S8 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC8 IOUT CG8 S8 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON8 CG8 TH8 N8 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN8 N8 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF8 CG8 TH8 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD8 CG8 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

XMU9 S9 PBIAS VDAC VDAC sg13_hv_pmos w=6u l=2u ng=3
XMC9 IOUT CG9 S9 VDAC sg13_hv_pmos w=10u l=1u ng=1
XMON9 CG9 TH9 N9 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEN9 N9 PDHB PCAS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF9 CG9 TH9 VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1
XMPD9 CG9 PDHB VDAC VDAC sg13_hv_pmos w=1u l=0.45u ng=1

.ends idac
