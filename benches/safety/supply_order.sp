Camtide logic supply absent or low with the shifter latches in either state
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include sg13g2_stdcell.spice
.include ../../ip/lvl_shift.spice
.include ../../ip/vddl_det.spice
.include ../../ip/cgm_ref.spice
.include ../../ip/onset.spice
.include ../../ip/idac.spice
.include ../../ip/sink.spice
.include ../../ip/hbridge.spice
.include ../../ip/core.spice
.include ../../ip/discharge.spice
.include ../../ip/camtide.spice
.param vdd=3.3 vddl=1.2

* Nodes held only by leakage (off stacks in the onset gates) stall Newton at fast
* edges (timestep too small). A 3 GOhm shunt on every node steadies most of them. It
* also loads the VDDL detector's nanoamp nodes, so VDDLOK rises 0.1 V late on a slow
* ramp, and at 1 GOhm it never rises.
.options method=gear reltol=1e-4 rshunt=3e9

* CASE
* VDDL is held at vddl_hold, or with ramp=1 rises from there to nominal over 1 ms from 5 us.
* Each shifter starts in the state given below (1 means its OUT is high).
.param vddl_hold=0 ramp=0
.param vddl_final={vddl_hold + ramp*(vddl - vddl_hold)}
.param s_pd=1 s_cath=1 s_anod=1 s_dis=1 s_rng=1 s_t=1

* SUPPLIES
* VDD is up from the start, so the latches hold the states set below.
vvdd vdd 0 {vdd}
vvdac vdac 0 {vdd}
vvddl vddl 0 pwl(0 {vddl_hold} 5u {vddl_hold} 1.005m {vddl_final})
* The buffer rail is the source itself, so it follows every VDDL step exactly.
vlogic vddlb 0 pwl(0 {vddl_hold} 5u {vddl_hold} 1.005m {vddl_final})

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

.save v(vddl) i(vie) i(vvdd) v(e1) v(e2) v(xdut.vddlok) v(xdut.pdh) v(xdut.cathh) v(xdut.anodh)
.save v(xdut.dish)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* VDDL held at 0 V and at 0.6 V, every latch at 1 and then at 0
foreach hold 0 0.6
  foreach state 1 0
    alterparam vddl_hold = $hold
    alterparam s_pd = $state
    alterparam s_cath = $state
    alterparam s_anod = $state
    alterparam s_dis = $state
    alterparam s_rng = $state
    alterparam s_t = $state
    reset
    tran 0.1u 20u
    let ie = i(vie)
    let idd = -i(vvdd)
    wrdata supply_order_{$hold}_{$state}.txt v(vddl) ie idd v(e1) v(e2) v(xdut.vddlok) v(xdut.pdh) v(xdut.cathh) v(xdut.anodh) v(xdut.dish)
    destroy all
  end
end

* VDDL ramps to nominal from the cathodic state with PD's latch clear
alterparam vddl_hold = 0
alterparam ramp = 1
alterparam s_pd = 0
alterparam s_cath = 1
alterparam s_anod = 0
alterparam s_dis = 0
alterparam s_rng = 1
alterparam s_t = 1
reset
tran 0.1u 1.05m 0 0.1u
let ie = i(vie)
let idd = -i(vvdd)
wrdata supply_order_ramp.txt v(vddl) ie idd v(e1) v(e2) v(xdut.vddlok) v(xdut.pdh) v(xdut.cathh) v(xdut.anodh) v(xdut.dish)
.endc
.end
