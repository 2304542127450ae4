* MODEL PULSE TRAIN
* The fitted model runs the sequencer's own pulse train, 200 pulses per second, into the
* electrode until the end of the 1000th discharge.

.include ../pulse_stimulus.spice

* IP
ndut vdd vdac vddl 0 pd cath anod dis rng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 e1 e2 camtide_fit

.save v(dis) v(dl) v(e2)

.control
tran $tstep $tstop 0 $tmax
rusage all
let vdl = v(dl) - v(e2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata train.txt v(dis) vdl
.endc
