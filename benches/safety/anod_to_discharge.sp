Camtide end of the anodic phase into discharge, with and without the SETTLE gap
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

* TIMING
* ANOD falls at tfall, and PD and DIS rise gap later (2 us is SETTLE, 0 is the same clock edge).
.param tfall=20u gap=2u

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
* The buffer rail is the source itself, so it follows every VDDL step exactly.
vlogic vddlb 0 pwl(0 0 2u {vddl})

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

* IP
xdut vdd vdac vddl 0 pd cath anod dis rng t t t t t t t t t t e1 e2 camtide

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save v(pd) v(anod) v(dis) i(vie) i(vvdd) i(vvdac) v(e1) v(e2) v(dl) v(xdut.disen) v(xdut.higha) v(xdut.lowa)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach gap 2u 0
  alterparam gap = $gap
  reset
  tran 20n 28u 0 20n
  let ie = i(vie)
  let idd = -i(vvdd)
  let idac = -i(vvdac)
  let vdl = v(dl) - v(e2)
  wrdata anod_to_discharge_{$gap}.txt v(pd) v(anod) v(dis) ie idd idac v(e1) v(e2) vdl v(xdut.disen) v(xdut.higha) v(xdut.lowa)
  destroy all
end
.endc
.end
