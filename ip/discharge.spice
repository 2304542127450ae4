.subckt discharge VDD VSS DISEN E1 E2

* SWITCHES
XM1 E1 GATE VSS VSS sg13_hv_nmos w=50u l=0.45u ng=5  $ 36 Ohm at ss_hot and 3.0 V, 50 Ohm budget
XM2 E2 GATE VSS VSS sg13_hv_nmos w=50u l=0.45u ng=5  $ 36 Ohm at ss_hot and 3.0 V, 50 Ohm budget

* GATE BUFFER
XM3 DISENB DISEN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ small input load
XM4 DISENB DISEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ small input load
* The gate rises slowly on purpose. An electrode yanked down in nanoseconds pulls the bridge
* PMOS gates down through their Miller capacitors and turns them on into the switches here.
XM5 GATE DISENB VDD VDD sg13_hv_pmos w=0.45u l=40u ng=1  $ about 2 uA, 0.3 pF of switch gates in about 0.5 us
XM6 GATE DISENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ matched to the pull-up

* WIRE LOADS
* Wire-load estimate for the gate route between the two switches
CwGATE GATE VSS 30f

.ends discharge
