* MODEL PULSE
* One pulse of the fitted model into the electrode, for the charge of each phase.

.include sequence.spice

.save v(pd) v(cath) v(anod) v(dis) i(vie) i(vvdd) i(vvdac) i(vvddl) v(e1) v(e2) v(dl)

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
wrdata model_pulse.txt v(pd) v(cath) v(anod) v(dis) ie idd idac iddl v(e1) v(e2) vdl
.endc
