.subckt camtide VDD VDAC VDDL VSS PD CATH ANOD DIS RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 E1 E2

* LEVEL SHIFTERS
xlspd VDD VDDL VSS PD PDS PDSB lvl_shift
xlscath VDD VDDL VSS CATH CATHH CATHHB lvl_shift
xlsanod VDD VDDL VSS ANOD ANODH ANODHB lvl_shift
xlsdis VDD VDDL VSS DIS DISH DISHB lvl_shift
xlsrange VDD VDDL VSS RANGE RNGH RNGHB lvl_shift
xlst0 VDD VDDL VSS T0 TH0 THB0 lvl_shift
xlst1 VDD VDDL VSS T1 TH1 THB1 lvl_shift
xlst2 VDD VDDL VSS T2 TH2 THB2 lvl_shift
xlst3 VDD VDDL VSS T3 TH3 THB3 lvl_shift
xlst4 VDD VDDL VSS T4 TH4 THB4 lvl_shift
xlst5 VDD VDDL VSS T5 TH5 THB5 lvl_shift
xlst6 VDD VDDL VSS T6 TH6 THB6 lvl_shift
xlst7 VDD VDDL VSS T7 TH7 THB7 lvl_shift
xlst8 VDD VDDL VSS T8 TH8 THB8 lvl_shift
xlst9 VDD VDDL VSS T9 TH9 THB9 lvl_shift

* LOGIC SUPPLY GUARD
* PDH = PD or not VDDLOK, so a missing VDDL powers the analog blocks down whatever
* state the shifter latches were left in.
xdet VDD VDDL VSS VDDLOK vddl_det
xmpdp1 PDH PDSB VDD VDD sg13_hv_pmos w=1u l=0.45u
xmpdp2 PDH VDDLOK VDD VDD sg13_hv_pmos w=1u l=0.45u
xmpdn1 PDH PDSB PDN VSS sg13_hv_nmos w=1u l=0.45u
xmpdn2 PDN VDDLOK VSS VSS sg13_hv_nmos w=1u l=0.45u

* BIAS AND SEQUENCING
xref VDD VSS PDH PBIAS NBIAS cgm_ref
xonset VDD VSS PBIAS NBIAS PDH VDDLOK CATHH ANODH DISH RNGH LOWC HIGHC LOWA HIGHA
+ SEG0 SEG1 SEG2 SEG3 DISEN NRAMP onset

* STIMULATOR CORE AND DISCHARGE
* The core's NBIAS port feeds only the high-side ramp units, so it takes the ramp bias
* from onset.
xcore VDAC VDD VSS PBIAS NRAMP PDH TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9
+ SEG0 SEG1 SEG2 SEG3 LOWC HIGHC LOWA HIGHA E1 E2 core
xdis VDD VSS DISEN E1 E2 discharge

* WIRE LOADS
* Estimates for the routes between blocks: bias lines run the length of the core,
* the electrode nets run to the pads.
cwpbias PBIAS VSS 150f
cwnbias NBIAS VSS 150f
cwnramp NRAMP VSS 150f
cwpdh PDH VSS 100f
cwe1 E1 VSS 400f
cwe2 E2 VSS 400f
cwdisen DISEN VSS 50f
.ends camtide
