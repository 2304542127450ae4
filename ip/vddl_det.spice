.subckt vddl_det VDD VDDL VSS VDDLOK

* LEVEL COMPARATOR
* SENSE falls once the NMOS out-pulls the PMOS. Both gates follow VDDL, so the pull-up also weakens as VDDL rises.
XMPU SENSE PG VDD VDD sg13_hv_pmos w=0.45u l=500u ng=1 $ 27 nA at tt, 33 nA at ff_hot with VDDL nominal
XMN1 SENSE VDDL VSS VSS sg13_hv_nmos w=0.45u l=40u ng=1 $ trips near 0.9 V, ratioed against the pull-up like the shifter pull-down
XCS SENSE VDD cap_cmim w=3u l=3u $ holds SENSE at VDD during a fast VDD ramp

* PULL-UP GATE FILTER
* The pull-up gate is fed from VDDL through about 0.3 MOhm. When VDDL drops in nanoseconds, the
* 1 pF channel of MPU fills and draws about 0.4 pC from SENSE, which took SENSE about 4 V below
* VSS and forward-biased the drain junction of MN1. Spread over 0.3 us, the kick outruns it.
XRPG VDDL PG VSS rppd w=0.5u l=640u $ about 0.32 MOhm, negligible lag on a 1 ms VDDL ramp

* LOSS KICK
* A fast VDDL drop couples KICK about 1 V below VDD and MK pulls SENSE up within tens of ns.
XMK SENSE KICK VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1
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

* WIRE LOADS
* Estimates for the nets inside the cell
CwSENSE SENSE VSS 5f
CwPG PG VSS 5f
CwKICK KICK VSS 3f
CwUPPER UPPER VSS 2f
CwLOWER LOWER VSS 2f
CwOKB OKB VSS 2f

.ends vddl_det
