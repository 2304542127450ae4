Camtide power-down supply current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/core.spice
.include ../ip/camtide.spice
.param vdd=3.3 vddl=1.2

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vlogic vddlbs 0 pwl(0 0 2u {vddl})
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

* LOGIC INPUTS
* SLEEP: PD high, every other input low, each through a kit buffer on its own rail.
vhigh hi 0 pwl(0 0 2u {vddl})
xbpd pd hi vddlb 0 sg13g2_buf_1
xbcath cath 0 vddlb 0 sg13g2_buf_1
xbanod anod 0 vddlb 0 sg13g2_buf_1
xbdis dis 0 vddlb 0 sg13g2_buf_1
xbrng rng 0 vddlb 0 sg13g2_buf_1
xbt tlow 0 vddlb 0 sg13g2_buf_1

* IP
xdut vdd vdac vddl 0 pd cath anod dis rng tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow e1 e2 camtide

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
rtissue e1 dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save i(vvdd) i(vvdac) i(vvddl)

.control
tran 0.1u 60u
rusage totiter traniter tranpoints accept rejected
let isupply = -(i(vvdd) + i(vvdac) + i(vvddl))
meas tran ipd avg isupply from=40u to=60u
let idd_ua = ipd * 1e6
print idd_ua
.endc
.end
