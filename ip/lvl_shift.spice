.subckt lvl_shift VDD VDDL VSS IN OUT OUTB

* INPUT INVERTER ON VDDL
XM1 INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1  $ wide pull-up, hv PMOS is weak at 0.8 V
XM2 INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ minimum practical size

* PULL-DOWNS
XM3 NA IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2  $ 3x the latch PMOS at 0.8 V gate drive, ss and 0 C
XM4 NB INB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2  $ 3x the latch PMOS at 0.8 V gate drive, ss and 0 C

* CROSS-COUPLED LOAD
XM5 NA NB VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1  $ weak, about 7 uA at 3.6 V and 4 uA at 3.0 V
XM6 NB NA VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1  $ weak, about 7 uA at 3.6 V and 4 uA at 3.0 V

* OUTPUT BUFFERS
XM7 OUT NA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ 50 fF load in a few ns
XM8 OUT NA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ matched to the pull-up
XM9 OUTB NB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ 50 fF load in a few ns
XM10 OUTB NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ matched to the pull-up

* WIRE LOADS
* Estimates for the nets inside the cell
CwINB INB VSS 2f
CwNA NA VSS 3f
CwNB NB VSS 3f

.ends lvl_shift
