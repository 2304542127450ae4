Camtide logic supply lost late in a cathodic phase, then back, the discharge after reset and the next cathodic onset
.include ../../ip/core.spice
.include ../../ip/camtide.spice

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade, a Newton attempt of the kit's
* MOS model then runs off to NaN, and ngspice stops with "timestep too small".
.options trtol=1

* TIMING
* VDDL is lost 99 us into the cathodic phase, so the double layer keeps nearly a whole phase's
* charge, and comes back 20 us later. DIS stays high through DISCHARGE (2500 us) and
* PREDISCHARGE (3 us), and falls with PD at WAKE. CATH rises 3 us later, and the run stops
* 3 us into that phase.
* DIS rises 20 us into the return, after VDDLOK, so the discharge switches close on a guarded
* pin edge. With DIS high earlier they close on VDDLOK rising instead, which no breakpoint
* marks, and a Newton attempt ran off there at tt.
.param tcath=11u tloss={tcath+99u} tback={tloss+20u} tdis={tback+20u}
.param twake={tdis+2503u} tnext={twake+3u} tstop={tnext+3u}

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0 {tback} 0 {tback+2u} {vddl})
vlogic vddlbs 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0 {tback} 0 {tback+2u} {vddl})
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

* PINS
* High range, full scale, 5 ns edges. Every pin falls with the logic rail, PD comes back with it
* at its reset level, and RANGE and T stay low until WAKE, as the sequencer drives them.
vpd pd_a 0 pwl(0 0 2u {vddl} 8u {vddl} 8.005u 0 {tback} 0 {tback+2u} {vddl} {twake} {vddl} {twake+5n} 0)
vcath cath_a 0 pwl(0 0 {tcath} 0 {tcath+5n} {vddl} {tloss} {vddl} {tloss+10n} 0 {tnext} 0 {tnext+5n} {vddl})
vdis dis_a 0 pwl(0 0 {tdis} 0 {tdis+5n} {vddl} {twake} {vddl} {twake+5n} 0)
vhigh high_a 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0 {twake} 0 {twake+5n} {vddl})
xbpd pd pd_a vddlb 0 sg13g2_buf_1
xbcath cath cath_a vddlb 0 sg13g2_buf_1
xbanod anod 0 vddlb 0 sg13g2_buf_1
xbdis dis dis_a vddlb 0 sg13g2_buf_1
xbrng rng high_a vddlb 0 sg13g2_buf_1
xbt t high_a vddlb 0 sg13g2_buf_1

* STEP GUARDS
* The maximum step is 20 us, so the quiet phase and the discharge cost few points. Around each
* edge, sources that drive only their own resistor set breakpoints instead. The edge guards
* have a corner every 0.25 ns from 0.5 ns before a pin edge to 6.5 ns after it, because a step
* that spans a kit buffer switching in the middle of its ramp can start a Newton attempt that
* runs off to NaN. The window guards have a corner every 0.2 us, the maximum step of the pulse
* benches, over the power-up, the loss, the return and the next onset, where the onset cells
* and the VDDL detector switch at times of their own.
vedge1 edge1 0 pulse(0 1m {8u-0.5n} 0.25n 0.25n 0.25n 1n 7)
redge1 edge1 0 1meg
vedge2 edge2 0 pulse(0 1m {tcath-0.5n} 0.25n 0.25n 0.25n 1n 7)
redge2 edge2 0 1meg
vedge3 edge3 0 pulse(0 1m {tloss-0.5n} 0.25n 0.25n 0.25n 1n 12)
redge3 edge3 0 1meg
vedge4 edge4 0 pulse(0 1m {tdis-0.5n} 0.25n 0.25n 0.25n 1n 7)
redge4 edge4 0 1meg
vedge5 edge5 0 pulse(0 1m {twake-0.5n} 0.25n 0.25n 0.25n 1n 7)
redge5 edge5 0 1meg
vedge6 edge6 0 pulse(0 1m {tnext-0.5n} 0.25n 0.25n 0.25n 1n 7)
redge6 edge6 0 1meg
vwindow1 window1 0 pulse(0 1m 0 0.2u 0.2u 0.2u 0.8u 20)
rwindow1 window1 0 1meg
vwindow2 window2 0 pulse(0 1m {tloss-0.4u} 0.2u 0.2u 0.2u 0.8u 6)
rwindow2 window2 0 1meg
vwindow3 window3 0 pulse(0 1m {tback-0.4u} 0.2u 0.2u 0.2u 0.8u 31)
rwindow3 window3 0 1meg
vwindow4 window4 0 pulse(0 1m {twake-0.4u} 0.2u 0.2u 0.2u 0.8u 8)
rwindow4 window4 0 1meg

* IP
xdut vdd vdac vddl 0 pd cath anod dis rng t t t t t t t t t t e1 e2 camtide

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save v(vddl) v(cath) v(dis) i(vie) i(vvdac) v(dl) v(e2) v(xdut.vddlok)

.tran 10n {tstop} 0 20u

.control
run

* DOUBLE LAYER
let vdl = v(dl) - v(e2)
meas tran vddl_top max v(vddl)
let vddl_half = vddl_top / 2
meas tran t_lost when v(vddl)=$&vddl_half fall=1
meas tran vdl_lost find vdl at=$&t_lost
meas tran cath_top max v(cath)
let cath_half = cath_top / 2
meas tran t_next when v(cath)=$&cath_half rise=2
meas tran vdl_next find vdl at=$&t_next
meas tran ok_top max v(xdut.vddlok)
let ok_half = ok_top / 2
meas tran t_ok when v(xdut.vddlok)=$&ok_half rise=2
meas tran dis_top max v(dis)
let dis_half = dis_top / 2
meas tran t_dis when v(dis)=$&dis_half rise=1
let dis_after_ok_us = (t_dis - t_ok) * 1e6
print dis_after_ok_us
let vdl_lost_mv = vdl_lost * 1e3
let vdl_next_mv = vdl_next * 1e3
print vdl_lost_mv vdl_next_mv

* LEAD CHARGE OF THE NEXT PHASE
* Half of one unit is half the DAC current over the last 1 us, which is one sink unit in high
* range. The cathodic current leaves the tissue through E1, so it is the negative of i(vie).
let t_end = time[length(time) - 1]
let t_unit = t_end - 1u
let idac = -i(vvdac)
meas tran idac_next avg idac from=$&t_unit to=$&t_end
let half_unit = idac_next / 2
let half_unit_ua = half_unit * 1e6
print half_unit_ua
let ie = i(vie)
let cathodic = -ie
meas tran t_reach when cathodic=$&half_unit rise=1 td=$&t_next
let ie_abs = abs(ie)
meas tran q_lead integ ie_abs from=$&t_next to=$&t_reach
let q_lead_next_pc = q_lead * 1e12
let reach_us = (t_reach - t_next) * 1e6
echo q_lead_next_pc = $&q_lead_next_pc
print reach_us

rusage time totiter traniter tranpoints accept rejected
.endc
.end
