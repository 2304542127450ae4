* MODEL PULSE
* The pulse testbench's stimulus and electrode with the fitted model in place of the circuit.

.include ../pulse_stimulus.spice

* IP
ndut vdd vdac vddl 0 pd cath anod dis rng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 e1 e2 camtide_fit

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
