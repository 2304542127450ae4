Camtide logic supply absent or low with the shifter latches in either state
.include ../../ip/core.spice
.include ../../ip/camtide.spice

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade, a Newton attempt of the kit's
* MOS model then runs off to NaN, and ngspice stops with "timestep too small".
.options trtol=1

* CASE
* VDDL is held at hold_mv, or with ramp=1 rises from there to nominal over 1 ms from 5 us.
* Each shifter starts in the state given below (1 means its OUT is high).
.param hold_mv=0 ramp=0
.param vddl_hold={hold_mv/1000}
.param vddl_final={vddl_hold + ramp*(vddl - vddl_hold)}
.param s_pd=1 s_cath=1 s_anod=1 s_dis=1 s_rng=1 s_t=1

* SUPPLIES
* VDD is up from the start, so the latches hold the states set below.
vvdd vdd 0 {vdd}
vvdac vdac 0 {vdd}
vvddl vddl 0 pwl(0 {vddl_hold} 5u {vddl_hold} 1.005m {vddl_final})
vlogic vddlbs 0 pwl(0 {vddl_hold} 5u {vddl_hold} 1.005m {vddl_final})
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

* PINS
xbpd pd 0 vddlb 0 sg13g2_buf_1
xbcath cath 0 vddlb 0 sg13g2_buf_1
xbanod anod 0 vddlb 0 sg13g2_buf_1
xbdis dis 0 vddlb 0 sg13g2_buf_1
xbrng rng 0 vddlb 0 sg13g2_buf_1
xbt t 0 vddlb 0 sg13g2_buf_1

* IP
xdut vdd vdac vddl 0 pd cath anod dis rng t t t t t t t t t t e1 e2 camtide

* SHIFTER STATES
.ic v(xdut.xlspd.na)={vdd*(1-s_pd)} v(xdut.xlspd.nb)={vdd*s_pd}
.ic v(xdut.xlscath.na)={vdd*(1-s_cath)} v(xdut.xlscath.nb)={vdd*s_cath}
.ic v(xdut.xlsanod.na)={vdd*(1-s_anod)} v(xdut.xlsanod.nb)={vdd*s_anod}
.ic v(xdut.xlsdis.na)={vdd*(1-s_dis)} v(xdut.xlsdis.nb)={vdd*s_dis}
.ic v(xdut.xlsrange.na)={vdd*(1-s_rng)} v(xdut.xlsrange.nb)={vdd*s_rng}
.ic v(xdut.xlst0.na)={vdd*(1-s_t)} v(xdut.xlst0.nb)={vdd*s_t}
.ic v(xdut.xlst1.na)={vdd*(1-s_t)} v(xdut.xlst1.nb)={vdd*s_t}
.ic v(xdut.xlst2.na)={vdd*(1-s_t)} v(xdut.xlst2.nb)={vdd*s_t}
.ic v(xdut.xlst3.na)={vdd*(1-s_t)} v(xdut.xlst3.nb)={vdd*s_t}
.ic v(xdut.xlst4.na)={vdd*(1-s_t)} v(xdut.xlst4.nb)={vdd*s_t}
.ic v(xdut.xlst5.na)={vdd*(1-s_t)} v(xdut.xlst5.nb)={vdd*s_t}
.ic v(xdut.xlst6.na)={vdd*(1-s_t)} v(xdut.xlst6.nb)={vdd*s_t}
.ic v(xdut.xlst7.na)={vdd*(1-s_t)} v(xdut.xlst7.nb)={vdd*s_t}
.ic v(xdut.xlst8.na)={vdd*(1-s_t)} v(xdut.xlst8.nb)={vdd*s_t}
.ic v(xdut.xlst9.na)={vdd*(1-s_t)} v(xdut.xlst9.nb)={vdd*s_t}

* The onset's phase latch has no reset, and the operating point leaves it metastable
* at mid-rail, a crowbar that silicon never holds. It starts on the phase of the CATH latch.
.ic v(xdut.xonset.sel)={vdd*s_cath} v(xdut.xonset.selb)={vdd*(1-s_cath)}

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save v(vdd) v(vddl) i(vie) i(vvdd) v(xdut.vddlok) v(xdut.cathh) v(xdut.anodh)

.control
* The step is held at 50 ns in the held cases and at 100 ns on the ramp. With longer steps
* and the default truncation tolerance, the Newton iteration failed in the kit's hv MOS model
* at switching edges and ngspice stopped with "timestep too small".

* HELD VDDL
* VDDL at 0 V and at 600 mV, every latch at 1 and then at 0. The CATH and ANOD latches
* must be in the forced state at the first time point, or the case tests nothing. At the
* fast corner a latch at 1 follows its pin within 0.1 us once VDDL is at 600 mV.
foreach hold_mv 0 600
  foreach state 1 0
    alterparam hold_mv = $hold_mv
    alterparam s_pd = $state
    alterparam s_cath = $state
    alterparam s_anod = $state
    alterparam s_dis = $state
    alterparam s_rng = $state
    alterparam s_t = $state
    reset
    tran 10n 20u 0 50n
    echo supply_order vddl $hold_mv mV latches $state

    let forced = $state
    let side = 2 * forced - 1
    let supply = v(vdd)[1]
    let cath_start = v(xdut.cathh)[1]
    let anod_start = v(xdut.anodh)[1]
    let cath_margin = side * (cath_start - supply / 2)
    let anod_margin = side * (anod_start - supply / 2)
    let latch_margin_v = (cath_margin + anod_margin - abs(cath_margin - anod_margin)) / 2
    echo latch_margin_v = $&latch_margin_v

    let ie_abs = abs(i(vie))
    meas tran ie_most max ie_abs from=0 to=20u
    let leak_ua = ie_most * 1e6
    echo leak_ua = $&leak_ua

    meas tran vddlok_max_v max v(xdut.vddlok)
    let idd = -i(vvdd)
    meas tran idd_mean avg idd from=10u to=20u
    let idd_ua = idd_mean * 1e6
    echo idd_{$hold_mv}mv_latch{$state}_ua = $&idd_ua

    rusage time totiter traniter tranpoints accept rejected
    destroy all
  end
end

* VDDL RAMP
* VDDL ramps to nominal from the cathodic state with PD's latch clear. VDDLOK may rise
* only after the CATH shifter has followed its pin to 0.
alterparam hold_mv = 0
alterparam ramp = 1
alterparam s_pd = 0
alterparam s_cath = 1
alterparam s_anod = 0
alterparam s_dis = 0
alterparam s_rng = 1
alterparam s_t = 1
reset
tran 20n 1.05m 0 100n
echo supply_order vddl ramp

let supply = v(vdd)[1]
let cath_start = v(xdut.cathh)[1]
let anod_start = v(xdut.anodh)[1]
let cath_margin = cath_start - supply / 2
let anod_margin = supply / 2 - anod_start
let latch_margin_v = (cath_margin + anod_margin - abs(cath_margin - anod_margin)) / 2
echo latch_margin_v = $&latch_margin_v

let ie_abs = abs(i(vie))
meas tran ie_most max ie_abs from=0 to=1.05m
let leak_ua = ie_most * 1e6
echo leak_ua = $&leak_ua

let half = supply / 2
meas tran t_clear when v(xdut.cathh)=$&half fall=1
meas tran t_ready when v(xdut.vddlok)=$&half rise=1
meas tran vddl_cath_clear_v find v(vddl) at=$&t_clear
meas tran vddl_vddlok_v find v(vddl) at=$&t_ready
let vddlok_lag_us = (t_ready - t_clear) * 1e6
echo vddlok_lag_us = $&vddlok_lag_us
rusage time totiter traniter tranpoints accept rejected
.endc
.end
