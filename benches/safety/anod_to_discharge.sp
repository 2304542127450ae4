Camtide end of the anodic phase into discharge, with and without the SETTLE gap
.include ../../ip/core.spice
.include ../../ip/camtide.spice

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade, a Newton attempt of the kit's
* MOS model then runs off to NaN, and ngspice stops with "timestep too small".
.options trtol=1

* TIMING
* ANOD falls at tfall, and PD and DIS rise gap later (2 us is SETTLE, 0 is the same clock edge).
.param tfall=20u gap=2u

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vlogic vddlbs 0 pwl(0 0 2u {vddl})
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

* PINS
* High range, full scale, 5 ns edges. PD falls at 8 us, once VDDLOK is up.
vpd pd_a 0 pwl(0 0 2u {vddl} 8u {vddl} 8.005u 0 {tfall+gap} 0 {tfall+gap+5n} {vddl})
vanod anod_a 0 pwl(0 0 10u 0 10.005u {vddl} {tfall} {vddl} {tfall+5n} 0)
vdis dis_a 0 pwl(0 0 {tfall+gap} 0 {tfall+gap+5n} {vddl})
vhigh high_a 0 pwl(0 0 2u {vddl})
xbpd pd pd_a vddlb 0 sg13g2_buf_1
xbcath cath 0 vddlb 0 sg13g2_buf_1
xbanod anod anod_a vddlb 0 sg13g2_buf_1
xbdis dis dis_a vddlb 0 sg13g2_buf_1
xbrng rng high_a vddlb 0 sg13g2_buf_1
xbt t high_a vddlb 0 sg13g2_buf_1

* STEP GUARDS
* A step that spans the middle of a 5 ns pin ramp, where a kit buffer and the logic rail switch
* within tens of picoseconds, can start a Newton attempt that runs off to NaN. Each source has
* a corner every 0.25 ns from 1 ns before its edge to 9 ns after it, and drives only its own
* resistor, so the corners are breakpoints that keep the steps short there.
vguarda guarda 0 pulse(0 1m {tfall-1n} 0.25n 0.25n 0.25n 1n 10)
rguarda guarda 0 1meg
vguardd guardd 0 pulse(0 1m {tfall+gap-1n} 0.25n 0.25n 0.25n 1n 10)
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

.save v(anod) v(dis) i(vie) i(vvdd) v(dl) v(e2) v(xdut.disen)

.control
* The step is held at 10 ns. With the longer steps used before, the Newton iteration failed
* in the junction network of the kit's hv MOS model at switching edges and ngspice stopped
* with "timestep too small".

* The driven charge is the part of the tissue current that the electrode voltage drives,
* i(vie) + (V(DL) - V(E2)) / 1 kOhm, so the double layer's own discharge through the tissue
* is left out. It is counted from DISEN rising, which leaves out the phase's turn-off tail.
foreach gap 2u 0
  alterparam gap = $gap
  reset
  tran 10n 28u 0 10n
  echo anod_to_discharge gap $gap

  meas tran anod_top max v(anod)
  let level = anod_top / 2
  meas tran t_fall when v(anod)=$&level fall=1
  let t_search = t_fall - 0.1u
  meas tran t_dis when v(dis)=$&level rise=1 td=$&t_search
  let gap_us = (t_dis - t_fall) * 1e6
  print gap_us

  let ie = i(vie)
  let t_before = t_fall - 3u
  meas tran phase_mean avg ie from=$&t_before to=$&t_fall
  let phase_ma = phase_mean * 1e3
  echo phase_ma = $&phase_ma

  let beside = -i(vvdd) - abs(ie)
  meas tran shoot max beside from=$&t_fall to=28u
  let shoot_ma = shoot * 1e3
  echo shoot_ma = $&shoot_ma

  meas tran disen_top max v(xdut.disen)
  let disen_half = disen_top / 2
  meas tran t_enabled when v(xdut.disen)=$&disen_half rise=1 td=$&t_fall
  let driven = ie + (v(dl) - v(e2)) / 1k
  meas tran q_disen integ driven from=$&t_enabled to=28u
  meas tran q_after_anod integ driven from=$&t_fall to=28u
  let q_disen_pc = abs(q_disen) * 1e12
  let q_after_anod_pc = q_after_anod * 1e12
  let disen_delay_us = (t_enabled - t_dis) * 1e6
  echo q_disen_pc = $&q_disen_pc
  print q_after_anod_pc disen_delay_us

  rusage time totiter traniter tranpoints accept rejected
  destroy all
end
.endc
.end
