.subckt vddl_det VDD VDDL VSS VDDLOK

* FALLING THRESHOLD
XMN2 MIRROR VDDL VSS VSS sg13_hv_nmos w=0.45u l=400u ng=1 $ long, so its current grows slowly with VDDL
XMP2 MIRROR MIRROR VDD VDD sg13_hv_pmos w=0.45u l=10u ng=1 $ mirror input
XMP1 SENSE MIRROR VDD VDD sg13_hv_pmos w=0.45u l=10u ng=1 $ pull-up, 1x copy
XMN1 SENSE VDDL STACK VSS sg13_hv_nmos w=10u l=1u ng=1 $ stacked pair, current grows fast with VDDL
XMN3 STACK STACK VSS VSS sg13_hv_nmos w=10u l=1u ng=1 $ diode of the stack

* RISING THRESHOLD
XMP3 SWITCH VDDL VDD VDD sg13_hv_pmos w=0.45u l=400u ng=1 $ holds SENSE high at low VDDL, long to limit current
XMP4 SENSE VDDLOK SWITCH VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 $ opens once VDDLOK is high
XC1 SENSE VDD cap_cmim w=10u l=10u $ holds SENSE at VDD while VDD ramps

* OUTPUT
XMP5 SENSEB SENSE VDD VDD sg13_hv_pmos w=0.45u l=2u ng=1 $ long to limit crowbar current
XMN4 SENSEB SENSE VSS VSS sg13_hv_nmos w=0.45u l=2u ng=1 $ long to limit crowbar current
XMP6 OKB SENSEB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN5 OKB SENSEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter
XMP7 VDDLOK OKB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ output drive
XMN7 VDDLOK OKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ output drive
XC2 SENSEB VSS cap_cmim w=3u l=3u $ power-up bias towards VDDLOK low
XC3 OKB VDD cap_cmim w=3u l=3u $ power-up bias towards VDDLOK low

.ends vddl_det
