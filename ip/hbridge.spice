.subckt hbridge VDD VSS PBIAS NBIAS PDH LOWC HIGHC LOWA HIGHA E1 E2 SNK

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
* Both directions are current-starved, so the electrode moves at about 5 uA over Cm. The
* pull-up stays below the smallest first unit (12 uA at ss_cold), so a high side that opens
* while the sink holds its electrode cannot kick that electrode above VDD. The wide pull-up
* acts in power-down alone, when the bias is off.
XDPA1 GPA PDHBA VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2  $ power-down pull-up
XDPA4 PUPA PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1  $ reference unit, 5 uA opening current
XDPA5 GPA HIGHA PUPA VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ switch only
XDPA2 GPA HIGHA RAMPA VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ switch only, the unit below sets the current
XDPA3 RAMPA NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1  $ reference unit, 5 uA closing current
XCA GPA E1 cap_cmim w=12u l=12u  $ 0.22 pF, about 20 V/us on E1 with 5 uA
XDPA6 PDHBA PDH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XDPA7 PDHBA PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

XDPB1 GPB PDHBB VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2
XDPB4 PUPB PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XDPB5 GPB HIGHC PUPB VDD sg13_hv_pmos w=1u l=0.45u ng=1
XDPB2 GPB HIGHC RAMPB VSS sg13_hv_nmos w=1u l=0.45u ng=1
XDPB3 RAMPB NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XCB GPB E2 cap_cmim w=12u l=12u
XDPB6 PDHBB PDH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XDPB7 PDHBB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends hbridge
