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
* Supply and PDH come up together in the first microsecond. A high-range cathodic phase, its
* interphase and the anodic phase are followed by a discharge with PDH high. A low-range
* cathodic phase then leaves HIGHC held, DIS alone must not release it, a PD pulse does, and
* CATHH and ANODH finally rise together in high range.
VPD PD_SRC 0 PWL(0 0 1u {vdd} 5u {vdd} {5u+e} 0 233u 0 {233u+e} {vdd} 270u {vdd} {270u+e} 0 292.5u 0 {292.5u+e} {vdd} 293.5u {vdd} {293.5u+e} 0)
VCA CA_SRC 0 PWL(0 0 10u 0 {10u+e} {vdd} 110u {vdd} {110u+e} 0 275u 0 {275u+e} {vdd} 285u {vdd} {285u+e} 0 295u 0 {295u+e} {vdd} 305u {vdd} {305u+e} 0)
VAN AN_SRC 0 PWL(0 0 130u 0 {130u+e} {vdd} 230u {vdd} {230u+e} 0 295u 0 {295u+e} {vdd} 305u {vdd} {305u+e} 0)
VDI DI_SRC 0 PWL(0 0 233u 0 {233u+e} {vdd} 260u {vdd} {260u+e} 0 290u 0 {290u+e} {vdd} 292u {vdd} {292u+e} 0)
VRG RG_SRC 0 PWL(0 0 1u {vdd} 265u {vdd} {265u+e} 0 293u 0 {293u+e} {vdd})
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
let us = 1e6

* COMMAND EDGES
meas tran tc_rise when v(CATHH)=h rise=1
meas tran tc_fall when v(CATHH)=h fall=1
meas tran ta_rise when v(ANODH)=h rise=1
meas tran ta_fall when v(ANODH)=h fall=1

* CATHODIC TURN-ON
meas tran c_highc_on when v(HIGHC)=h rise=1 from=10u
meas tran c_higha_on when v(HIGHA)=h rise=1 from=10u
meas tran c_lowc_on when v(LOWC)=h rise=1 from=10u
meas tran c_seg0_on when v(SEG0)=h rise=1 from=10u
meas tran c_higha_off when v(HIGHA)=h fall=1 from=10u
meas tran c_seg1_on when v(SEG1)=h rise=1 from=10u
meas tran c_seg2_on when v(SEG2)=h rise=1 from=10u
meas tran c_seg3_on when v(SEG3)=h rise=1 from=10u
let highc_on_c_us = (c_highc_on - tc_rise)*us
let higha_on_c_us = (c_higha_on - tc_rise)*us
let lowc_on_c_us = (c_lowc_on - tc_rise)*us
let seg0_on_c_us = (c_seg0_on - tc_rise)*us
let higha_off_c_us = (c_higha_off - tc_rise)*us
let seg1_on_c_us = (c_seg1_on - tc_rise)*us
let seg2_on_c_us = (c_seg2_on - tc_rise)*us
let seg3_on_c_us = (c_seg3_on - tc_rise)*us
print highc_on_c_us higha_on_c_us lowc_on_c_us seg0_on_c_us higha_off_c_us
print seg1_on_c_us seg2_on_c_us seg3_on_c_us

* CATHODIC TURN-OFF
meas tran c_seg1_off when v(SEG1)=h fall=1 from=110u
meas tran c_seg2_off when v(SEG2)=h fall=1 from=110u
meas tran c_seg3_off when v(SEG3)=h fall=1 from=110u
meas tran c_lowc_off when v(LOWC)=h fall=1 from=110u
meas tran c_seg0_off when v(SEG0)=h fall=1 from=110u
let seg1_off_c_us = (c_seg1_off - tc_fall)*us
let seg2_off_c_us = (c_seg2_off - tc_fall)*us
let seg3_off_c_us = (c_seg3_off - tc_fall)*us
let lowc_off_c_us = (c_lowc_off - tc_fall)*us
let seg0_off_c_us = (c_seg0_off - tc_fall)*us
print seg1_off_c_us seg2_off_c_us seg3_off_c_us lowc_off_c_us seg0_off_c_us

* HELD HIGH SIDE
meas tran highc_held_min min v(HIGHC) from=110.1u to=130u
meas tran higha_inter_max max v(HIGHA) from=110.1u to=130u
print highc_held_min higha_inter_max

* ANODIC TURN-ON
meas tran a_lowa_on when v(LOWA)=h rise=1 from=130u
meas tran a_seg0_on when v(SEG0)=h rise=1 from=130u
meas tran a_highc_off when v(HIGHC)=h fall=1 from=130u
meas tran a_higha_on when v(HIGHA)=h rise=1 from=130u
meas tran a_seg1_on when v(SEG1)=h rise=1 from=130u
meas tran a_seg2_on when v(SEG2)=h rise=1 from=130u
meas tran a_seg3_on when v(SEG3)=h rise=1 from=130u
let lowa_on_a_us = (a_lowa_on - ta_rise)*us
let seg0_on_a_us = (a_seg0_on - ta_rise)*us
let highc_off_a_us = (a_highc_off - ta_rise)*us
let higha_on_a_us = (a_higha_on - ta_rise)*us
let seg1_on_a_us = (a_seg1_on - ta_rise)*us
let seg2_on_a_us = (a_seg2_on - ta_rise)*us
let seg3_on_a_us = (a_seg3_on - ta_rise)*us
print lowa_on_a_us seg0_on_a_us highc_off_a_us higha_on_a_us
print seg1_on_a_us seg2_on_a_us seg3_on_a_us

* ANODIC TURN-OFF
meas tran a_seg1_off when v(SEG1)=h fall=1 from=230u
meas tran a_seg2_off when v(SEG2)=h fall=1 from=230u
meas tran a_seg3_off when v(SEG3)=h fall=1 from=230u
meas tran a_lowa_off when v(LOWA)=h fall=1 from=230u
meas tran a_seg0_off when v(SEG0)=h fall=1 from=230u
meas tran a_higha_off when v(HIGHA)=h fall=1 from=230u
let seg1_off_a_us = (a_seg1_off - ta_fall)*us
let seg2_off_a_us = (a_seg2_off - ta_fall)*us
let seg3_off_a_us = (a_seg3_off - ta_fall)*us
let lowa_off_a_us = (a_lowa_off - ta_fall)*us
let seg0_off_a_us = (a_seg0_off - ta_fall)*us
let higha_off_a_us = (a_higha_off - ta_fall)*us
print seg1_off_a_us seg2_off_a_us seg3_off_a_us lowa_off_a_us seg0_off_a_us higha_off_a_us

* DISCHARGE
meas tran t_dis_on when v(DISH)=h rise=1
meas tran t_dis_off when v(DISH)=h fall=1
meas tran t_disen_on when v(DISEN)=h rise=1
meas tran t_disen_off when v(DISEN)=h fall=1
meas tran disen_before max v(DISEN) from=0 to=232u
let disen_after_open_us = (t_disen_on - a_higha_off)*us
let disen_on_after_dish_us = (t_disen_on - t_dis_on)*us
let disen_off_after_dish_us = (t_disen_off - t_dis_off)*us
print disen_after_open_us disen_on_after_dish_us disen_off_after_dish_us disen_before

* LOW RANGE
meas tran tc_lo_rise when v(CATHH)=h rise=2
meas tran lo_seg0_on when v(SEG0)=h rise=1 from=275u
meas tran lo_seg0_max max v(SEG0) from=275u to=290u
meas tran lo_seg1_max max v(SEG1) from=270u to=290u
meas tran lo_seg2_max max v(SEG2) from=270u to=290u
meas tran lo_seg3_max max v(SEG3) from=270u to=290u
let seg0_on_lo_us = (lo_seg0_on - tc_lo_rise)*us
print seg0_on_lo_us lo_seg0_max lo_seg1_max lo_seg2_max lo_seg3_max

* DIS DURING A HELD INTERPHASE
* DIS alone must leave HIGHC closed and DISEN low. The PD pulse after it opens HIGHC, so the
* next case starts with the bridge open.
meas tran lo_highc_held min v(HIGHC) from=285.1u to=290u
meas tran highc_dis_min min v(HIGHC) from=290u to=292.4u
meas tran disen_dis_max max v(DISEN) from=290u to=292.4u
meas tran t_pd_pulse when v(PDH)=h rise=3
meas tran t_highc_pd when v(HIGHC)=h fall=1 from=292.4u
let highc_off_pd_us = (t_highc_pd - t_pd_pulse)*us
print lo_highc_held highc_dis_min disen_dis_max highc_off_pd_us

* BOTH COMMANDS
meas tran both_lowc_max max v(LOWC) from=294u to=315u
meas tran both_lowa_max max v(LOWA) from=294u to=315u
meas tran both_highc_max max v(HIGHC) from=294u to=315u
meas tran both_higha_max max v(HIGHA) from=294u to=315u
meas tran both_seg0_max max v(SEG0) from=294u to=315u
meas tran both_seg1_max max v(SEG1) from=294u to=315u
meas tran both_seg2_max max v(SEG2) from=294u to=315u
meas tran both_seg3_max max v(SEG3) from=294u to=315u
print both_lowc_max both_lowa_max both_highc_max both_higha_max
print both_seg0_max both_seg1_max both_seg2_max both_seg3_max
.endc
.end
