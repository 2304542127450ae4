.subckt cgm_ref VDD VSS PDH PBIAS NBIAS

* CORE
XMP1 PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, diode
XMP2 GATE PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit
XMN1 GATE GATE VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ weak inversion, K = 1
XMN2A PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8, eight copies of MN1
XMN2B PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XMN2C PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XMN2D PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XMN2E PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XMN2F PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XMN2G PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XMN2H PBIAS GATE DEGEN VSS sg13_hv_nmos w=40u l=2u ng=4 $ K = 8
XR1 DEGEN VSS VSS rppd w=1u l=58.5u $ about VT ln(8) / 5 uA

* NBIAS BRANCH
XMP3 NBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit
XMN3 NBIAS NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ ref unit, diode

* POWER-DOWN
XMP4 PDB PDH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN4 PDB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter
XMP5 PBIAS PDB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ PBIAS clamp
XMN5 NBIAS PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NBIAS clamp
XMN6 GATE PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ loop gate clamp

* START-UP
XMP7 SENSE PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit
XMN7 SENSE VDD VSS VSS sg13_hv_nmos w=0.45u l=100u ng=1 $ about 2 uA, half the loop's unit current
XMN8 SENSE PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ sense reset
XMP9 KICKP PDH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NOR gate
XMP10 KICK SENSE KICKP VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NOR gate
XMN9 KICK SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR gate
XMN10 KICK PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR gate
XMN11 PBIAS KICK VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ kick, small to limit overdrive
XC1 SENSE VSS cap_cmim w=5u l=5u $ holds SENSE low while VDD ramps

.ends cgm_ref
