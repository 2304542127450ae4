Camtide logic supply lost in the middle of a cathodic phase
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
.param tloss=25u

* Nodes held only by leakage (off stacks in the onset gates) stall Newton at fast
* edges (timestep too small). A 3 GOhm shunt on every node steadies most of them. It
* also loads the VDDL detector's nanoamp nodes, so VDDLOK rises 0.1 V late on a slow
* ramp, and at 1 GOhm it never rises.
.options method=gear reltol=1e-4 rshunt=3e9

* SUPPLIES
* VDDL and the buffer rail fall to 0 V in 10 ns at tloss, with VDD and VDAC still up.
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0)
* The buffer rail is the source itself, so it follows every VDDL step exactly.
vlogic vddlb 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0)

* PINS
* High range, full scale. PD falls at 8 us, once VDDLOK is up, and CATH rises at
* 11 us. The sources fall with the logic rail, as the sequencer's outputs would.
vpd pd_a 0 pwl(0 0 2u {vddl} 8u {vddl} 8.005u 0)
vcath cath_a 0 pwl(0 0 11u 0 11.005u {vddl} {tloss} {vddl} {tloss+10n} 0)
vhigh high_a 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0)
xbpd pd pd_a vddlb 0 sg13g2_buf_1
xbcath cath cath_a vddlb 0 sg13g2_buf_1
xbanod anod 0 vddlb 0 sg13g2_buf_1
xbdis dis 0 vddlb 0 sg13g2_buf_1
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

.save v(pd) v(cath) v(vddl) i(vie) i(vvdd) v(e1) v(e2) v(xdut.vddlok) v(xdut.pdh) v(xdut.cathh)

.control
tran 20n 45u 0 20n
let ie = i(vie)
let idd = -i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vddl_loss.txt v(pd) v(cath) v(vddl) ie idd v(e1) v(e2) v(xdut.vddlok) v(xdut.pdh) v(xdut.cathh)
.endc
.end
