Camtide discharge commanded while a bridge high side is closed, in the precharge and the interphase
.include ../../ip/core.spice
.include ../../ip/camtide.spice

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade, a Newton attempt of the kit's
* MOS model then runs off to NaN, and ngspice stops with "timestep too small".
.options trtol=1

* TIMING
* CATH rises at tcath and falls at toff. DIS rises at tdis, and PD with it when pd_dis is 1.
.param tcath=10u toff=10.4u tdis=10.4u pd_dis=0

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vlogic vddlbs 0 pwl(0 0 2u {vddl})
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

* PINS
* High range, full scale, 5 ns edges. PD falls at 8 us, once VDDLOK is up.
vpd pd_a 0 pwl(0 0 2u {vddl} 8u {vddl} 8.005u 0 {tdis} 0 {tdis+5n} {pd_dis*vddl})
vcath cath_a 0 pwl(0 0 {tcath} 0 {tcath+5n} {vddl} {toff} {vddl} {toff+5n} 0)
vdis dis_a 0 pwl(0 0 {tdis} 0 {tdis+5n} {vddl})
vhigh high_a 0 pwl(0 0 2u {vddl})
xbpd pd pd_a vddlb 0 sg13g2_buf_1
xbcath cath cath_a vddlb 0 sg13g2_buf_1
xbanod anod 0 vddlb 0 sg13g2_buf_1
xbdis dis dis_a vddlb 0 sg13g2_buf_1
xbrng rng high_a vddlb 0 sg13g2_buf_1
xbt t high_a vddlb 0 sg13g2_buf_1

* STEP GUARDS
* A step that spans the middle of a 5 ns pin ramp, where a kit buffer and the logic rail switch
* within tens of picoseconds, can start a Newton attempt that runs off to NaN. Each source has
* a corner every 0.25 ns from 1 ns before its edge to 9 ns after it, and drives only its own
* resistor, so the corners are breakpoints that keep the steps short there.
vguardc guardc 0 pulse(0 1m {tcath-1n} 0.25n 0.25n 0.25n 1n 10)
rguardc guardc 0 1meg
vguardo guardo 0 pulse(0 1m {toff-1n} 0.25n 0.25n 0.25n 1n 10)
rguardo guardo 0 1meg
vguardd guardd 0 pulse(0 1m {tdis-1n} 0.25n 0.25n 0.25n 1n 10)
rguardd guardd 0 1meg

* IP
xdut vdd vdac vddl 0 pd cath anod dis rng t t t t t t t t t t e1 e2 camtide

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save v(cath) v(dis) i(vie) i(vvdd) v(dl) v(e2) v(xdut.disen)

.control
* The step is held at 10 ns, as in anod_to_discharge.

* Cases: DIS 0.4 us into the precharge, with CATH falling on the same edge; DIS 3 us into
* the interphase of a 6 us cathodic phase, with PD low; the same with PD rising on the DIS edge.
* DIS with CATH still high would only delay DISEN to the CATH edge, so these are the
* earliest the discharge switches can close on each state.
set names = ( precharge interphase interphase_pd )
foreach case 1 2 3
  set toff = 16u
  set tdis = 19u
  set pd_dis = 0
  if $case = 1
    set toff = 10.4u
    set tdis = 10.4u
  end
  if $case = 3
    set pd_dis = 1
  end
  alterparam toff = $toff
  alterparam tdis = $tdis
  alterparam pd_dis = $pd_dis
  let t_end = $tdis + 6u
  reset
  tran 10n $&t_end 0 10n
  echo held_to_discharge case $names[$case]

  meas tran dis_top max v(dis)
  let level = dis_top / 2
  meas tran t_dis when v(dis)=$&level rise=1

  * SUPPLY BESIDE THE ELECTRODE
  let ie = i(vie)
  let beside = -i(vvdd) - abs(ie)
  meas tran shoot max beside from=$&t_dis to=$&t_end
  let shoot_ma = shoot * 1e3
  echo shoot_ma = $&shoot_ma

  * CHARGE DRIVEN ONCE DISEN RISES
  * As in anod_to_discharge, the tissue current less the double layer's own discharge through it.
  * A held high side keeps DISEN low until power-down, and switches that never close drive
  * nothing, so that case reads zero.
  meas tran disen_top max v(xdut.disen) from=$&t_dis to=$&t_end
  if disen_top > 1
    let disen_half = disen_top / 2
    meas tran t_enabled when v(xdut.disen)=$&disen_half rise=1 td=$&t_dis
    let driven = ie + (v(dl) - v(e2)) / 1k
    meas tran q_disen integ driven from=$&t_enabled to=$&t_end
    let q_disen_pc = abs(q_disen) * 1e12
    let disen_delay_us = (t_enabled - t_dis) * 1e6
    print disen_delay_us
  else
    let q_disen_pc = 0
    echo DISEN stays low
  end
  echo q_disen_pc = $&q_disen_pc

  rusage time totiter traniter tranpoints accept rejected
  destroy all
end
.endc
.end
