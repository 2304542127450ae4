.subckt vddl_det VDD VDDL VSS VDDLOK

* LEVEL COMPARATOR
* SENSE falls once the NMOS out-pulls the PMOS. Both gates sit on VDDL, so the pull-up also weakens as VDDL rises.
XMPU SENSE VDDL VDD VDD sg13_hv_pmos w=0.45u l=500u ng=1 $ 27 nA at tt, 33 nA at ff_hot with VDDL nominal
XMN1 SENSE VDDL VSS VSS sg13_hv_nmos w=0.45u l=40u ng=1 $ trips near 0.9 V, ratioed against the pull-up like the shifter pull-down
XCS SENSE VDD cap_cmim w=3u l=3u $ holds SENSE at VDD during a fast VDD ramp

* LOSS KICK
* A fast VDDL drop couples KICK about 1 V below VDD and MK recharges SENSE within tens of ns.
* This is needed because the long XMN1 channel drags SENSE below VSS when its gate falls,
* and the nanoamp pull-up alone takes several hundred ns to recover it.
XMK SENSE KICK VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 $ 4.4x the keeper, enough for the dragged charge
XMKU KICK KICK VDD VDD sg13_hv_pmos w=0.45u l=2u ng=1 $ keeper from below
XMKD VDD VDD KICK VDD sg13_hv_pmos w=0.45u l=2u ng=1 $ keeper from above after VDDL rises
XCK KICK VDDL cap_cmim w=8u l=8u $ about 100 fF, large against the keeper gates

* SCHMITT TRIGGER
XMP1 UPPER SENSE VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMP2 MID SENSE UPPER VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMP5 UPPER MID VSS VDD sg13_hv_pmos w=0.45u l=0.45u ng=1
XMN1S LOWER SENSE VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
XMN2 MID SENSE LOWER VSS sg13_hv_nmos w=0.45u l=1u ng=1
XMN5 LOWER MID VDD VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
XCM MID VSS cap_cmim w=3u l=3u $ holds MID low during a fast VDD ramp

* OUTPUT BUFFER
XMP3 OKB MID VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN3 OKB MID VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
XMP4 VDDLOK OKB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN4 VDDLOK OKB VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1

.ends vddl_det
