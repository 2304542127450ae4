.subckt hbridge VDD VSS NBIAS LOWC HIGHC LOWA HIGHA E1 E2 SNK

* HIGH-SIDE SWITCHES
XMPA E1 GPA VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20  $ 40 Ohm at ss_hot and 3.0 V, 45 Ohm budget
XMPB E2 GPB VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20

* LOW-SIDE SWITCHES
XMNA E1 GNA SNK VSS sg13_hv_nmos w=80u l=0.45u ng=8  $ 28 Ohm at ss_hot with SNK at 0.5 V, 35 Ohm budget
XMNB E2 GNB SNK VSS sg13_hv_nmos w=80u l=0.45u ng=8

* LOW-SIDE DRIVERS
XDNA1 LOWCB LOWC VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ light load on the onset output
XDNA2 LOWCB LOWC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ matched to the pull-up
XDNA3 GNA LOWCB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2  $ 0.25 pF switch gate in about 10 ns
XDNA4 GNA LOWCB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1  $ matched to the pull-up

XDNB1 LOWAB LOWA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XDNB2 LOWAB LOWA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XDNB3 GNB LOWAB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2
XDNB4 GNB LOWAB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* HIGH-SIDE DRIVERS
* The gate is pulled down by one NBIAS unit, and on the Miller plateau the
* electrode rises at 5 uA over Cm. The pull-up is gated by HIGHx alone, so it
* also holds the gate at VDD in power-down when NBIAS is at VSS.
XDPA1 GPA HIGHA VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2  $ fast turn-off, holds the gate while E1 slews
XDPA2 GPA HIGHA RAMPA VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ switch only, the unit below sets the current
XDPA3 RAMPA NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1  $ reference unit, 5 uA ramp current
XCA GPA E1 cap_cmim w=50u l=50u  $ 3.8 pF, about 1.3 V/us on E1 with 5 uA

XDPB1 GPB HIGHC VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
XDPB2 GPB HIGHC RAMPB VSS sg13_hv_nmos w=1u l=0.45u ng=1
XDPB3 RAMPB NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XCB GPB E2 cap_cmim w=50u l=50u

.ends hbridge
