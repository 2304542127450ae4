* PULSE TESTBENCH BODY
* Power-up, then the DISCHARGE after reset and one pulse: PREDISCHARGE, WAKE, CATHODIC, INTERPHASE, ANODIC,
* SETTLE and DISCHARGE up to tstop, commanded by the sequencer RTL itself through d_cosim, kit buffers on
* VDDL and the IP's shifters.

.include pulse_stimulus.spice

* IP
xdut vdd vdac vddl 0 pd cath anod dis rng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 e1 e2 camtide

.save v(pd) v(cath) v(anod) v(dis) i(vie) i(vvdd) i(vvdac) i(vvddl) v(e1) v(e2) v(dl)
.save v(xdut.xcore.snk)

.control
tran $tstep $tstop
rusage all
let ie = i(vie)
let idd = -i(vvdd)
let idac = -i(vvdac)
let iddl = -i(vvddl)
let vdl = v(dl) - v(e2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse.txt v(pd) v(cath) v(anod) v(dis) ie idd idac iddl v(e1) v(e2) vdl v(xdut.xcore.snk)
.endc
