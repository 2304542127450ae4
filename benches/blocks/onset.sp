onset block testbench

.include ../../ip/onset.spice
.include ../../ip/cgm_ref.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.param e=5n
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLIES AND BIAS
VDD VDD 0 PWL(0 0 1u {vdd})
VSS VSS 0 0
XREF VDD VSS PDH PBIAS NBIAS cgm_ref
CGP PBIAS VSS 0.5p $ gate load of the other blocks, estimate
CGN NBIAS VSS 0.2p $ gate load of the other blocks, estimate

* COMMANDS
* Supply and PDH come up together in the first microsecond. High-range cathodic and anodic phases, discharge with PDH high, a short
* low-range phase, then CATHH and ANODH together.
VPD PD_SRC 0 PWL(0 0 1u {vdd} 5u {vdd} {5u+e} 0 233u 0 {233u+e} {vdd} 270u {vdd} {270u+e} 0)
VCA CA_SRC 0 PWL(0 0 10u 0 {10u+e} {vdd} 110u {vdd} {110u+e} 0 275u 0 {275u+e} {vdd} 285u {vdd} {285u+e} 0 295u 0 {295u+e} {vdd} 305u {vdd} {305u+e} 0)
VAN AN_SRC 0 PWL(0 0 130u 0 {130u+e} {vdd} 230u {vdd} {230u+e} 0 295u 0 {295u+e} {vdd} 305u {vdd} {305u+e} 0)
VDI DI_SRC 0 PWL(0 0 233u 0 {233u+e} {vdd} 260u {vdd} {260u+e} 0)
VRG RG_SRC 0 PWL(0 0 1u {vdd} 265u {vdd} {265u+e} 0)
VOK OK_SRC 0 PWL(0 0 1u {vdd})
RPD PD_SRC PDH 500
RCA CA_SRC CATHH 500
RAN AN_SRC ANODH 500
RDI DI_SRC DISH 500
RRG RG_SRC RNGH 500
ROK OK_SRC VDDLOK 500

* DEVICE UNDER TEST
XONSET VDD VSS PBIAS NBIAS PDH VDDLOK CATHH ANODH DISH RNGH LOWC HIGHC LOWA HIGHA SEG0 SEG1 SEG2 SEG3 DISEN NRAMP onset

* LOADS
CLC LOWC VSS 20f $ low-side gate driver input
CLA LOWA VSS 20f $ low-side gate driver input
CHC HIGHC VSS 20f $ high-side gate driver input
CHA HIGHA VSS 20f $ high-side gate driver input
CS0 SEG0 VSS 50f $ cascode-gate switch input
CS1 SEG1 VSS 50f $ cascode-gate switch input
CS2 SEG2 VSS 50f $ cascode-gate switch input
CS3 SEG3 VSS 50f $ cascode-gate switch input
CDE DISEN VSS 20f $ discharge gate driver input
CNR NRAMP VSS 0.2p $ ramp-unit gates and route, estimate

.control
tran 5n 320u
let h = $&vsupply/2

* CATHODIC PHASE
meas tran tc_low_on trig v(CATHH) val=h rise=1 targ v(LOWC) val=h rise=1
meas tran tc_seg0_on trig v(CATHH) val=h rise=1 targ v(SEG0) val=h rise=1
meas tran tc_high_on trig v(CATHH) val=h rise=1 targ v(HIGHC) val=h rise=1
meas tran tc_seg1_on trig v(CATHH) val=h rise=1 targ v(SEG1) val=h rise=1
meas tran tc_seg2_on trig v(CATHH) val=h rise=1 targ v(SEG2) val=h rise=1
meas tran tc_seg3_on trig v(CATHH) val=h rise=1 targ v(SEG3) val=h rise=1
meas tran tc_seg_off trig v(CATHH) val=h fall=1 targ v(SEG1) val=h fall=1
meas tran tc_high_off trig v(CATHH) val=h fall=1 targ v(HIGHC) val=h fall=1
meas tran tc_low_off trig v(CATHH) val=h fall=1 targ v(LOWC) val=h fall=1

* ANODIC PHASE
meas tran ta_low_on trig v(ANODH) val=h rise=1 targ v(LOWA) val=h rise=1
meas tran ta_seg0_on trig v(ANODH) val=h rise=1 targ v(SEG0) val=h rise=2
meas tran ta_high_on trig v(ANODH) val=h rise=1 targ v(HIGHA) val=h rise=1
meas tran ta_seg1_on trig v(ANODH) val=h rise=1 targ v(SEG1) val=h rise=2
meas tran ta_seg2_on trig v(ANODH) val=h rise=1 targ v(SEG2) val=h rise=2
meas tran ta_seg3_on trig v(ANODH) val=h rise=1 targ v(SEG3) val=h rise=2
meas tran ta_seg_off trig v(ANODH) val=h fall=1 targ v(SEG1) val=h fall=2
meas tran ta_high_off trig v(ANODH) val=h fall=1 targ v(HIGHA) val=h fall=1
meas tran ta_low_off trig v(ANODH) val=h fall=1 targ v(LOWA) val=h fall=1

* DISCHARGE
meas tran t_open when v(LOWA)=h fall=1
meas tran t_disen_on when v(DISEN)=h rise=1
meas tran t_disen_off when v(DISEN)=h fall=1
meas tran disen_before max v(DISEN) from=0 to=232u

* LOW RANGE AND BOTH COMMANDS
meas tran lo_seg0_max max v(SEG0) from=270u to=292u
meas tran lo_seg1_max max v(SEG1) from=270u to=292u
meas tran lo_seg2_max max v(SEG2) from=270u to=292u
meas tran lo_seg3_max max v(SEG3) from=270u to=292u
meas tran both_lowc_max max v(LOWC) from=294u to=315u
meas tran both_lowa_max max v(LOWA) from=294u to=315u
meas tran both_highc_max max v(HIGHC) from=294u to=315u
meas tran both_higha_max max v(HIGHA) from=294u to=315u
meas tran both_seg0_max max v(SEG0) from=294u to=315u

let us = 1e6
let t_low_on_c_us = tc_low_on*us
let t_seg0_on_c_us = tc_seg0_on*us
let t_high_on_c_us = tc_high_on*us
let t_seg1_on_c_us = tc_seg1_on*us
let t_seg2_on_c_us = tc_seg2_on*us
let t_seg3_on_c_us = tc_seg3_on*us
let t_seg_off_c_us = tc_seg_off*us
let t_high_off_c_us = tc_high_off*us
let t_low_off_c_us = tc_low_off*us
let t_low_on_a_us = ta_low_on*us
let t_seg0_on_a_us = ta_seg0_on*us
let t_high_on_a_us = ta_high_on*us
let t_seg1_on_a_us = ta_seg1_on*us
let t_seg2_on_a_us = ta_seg2_on*us
let t_seg3_on_a_us = ta_seg3_on*us
let t_seg_off_a_us = ta_seg_off*us
let t_high_off_a_us = ta_high_off*us
let t_low_off_a_us = ta_low_off*us
let disen_after_open_us = (t_disen_on - t_open)*us
let disen_on_after_dish_us = (t_disen_on - 233u)*us
let disen_off_after_dish_us = (t_disen_off - 260u)*us
print t_low_on_c_us t_seg0_on_c_us t_high_on_c_us t_seg1_on_c_us t_seg2_on_c_us t_seg3_on_c_us
print t_seg_off_c_us t_high_off_c_us t_low_off_c_us
print t_low_on_a_us t_seg0_on_a_us t_high_on_a_us t_seg1_on_a_us t_seg2_on_a_us t_seg3_on_a_us
print t_seg_off_a_us t_high_off_a_us t_low_off_a_us
print disen_after_open_us disen_on_after_dish_us disen_off_after_dish_us disen_before
print lo_seg0_max lo_seg1_max lo_seg2_max lo_seg3_max
print both_lowc_max both_lowa_max both_highc_max both_higha_max both_seg0_max
.endc
.end
