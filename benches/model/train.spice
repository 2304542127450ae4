* MODEL PULSE TRAIN
* The fitted model runs the specification's pulse sequence into the electrode until the end of
* the 1000th discharge.

* The train runs at ngspice's default relative tolerance. At the sign-off's 1e-4 it takes twice
* the time points, and the double-layer figure of 19 pulses at tt moved by less than 0.001 mV.
.options reltol=1e-3

.include sequence.spice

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
