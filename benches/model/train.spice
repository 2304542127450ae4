* MODEL PULSE TRAIN
* The fitted model runs the specification's pulse sequence, 200 pulses per second at high-range
* full scale, into the electrode until the end of the 1000th discharge. Each state has the
* sequencer's default length: predischarge 3 us, wake 3 us, cathodic 100 us, interphase 20 us,
* anodic 100 us, settle 2 us and discharge 2500 us. The pins are driven by pulse sources with
* 20 ns edges, because the co-simulated sequencer and the kit buffers of the pulse testbench
* hold the time step near 10 ns throughout, which a thousand pulses cannot afford. The
* sequencer's own testbench drives the model through the RTL.

* The train runs at ngspice's default relative tolerance. At the sign-off's 1e-4 it takes twice
* the time points, and the double-layer figure of 19 pulses at tt moved by less than 0.001 mV.
.options reltol=1e-3

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})

* SEQUENCE
* The first pulse starts at 10 us, once the supplies are up. Range and code follow the awake
* states as the sequencer gives them, high range and code 10.
.param period=5m edge=20n start=10u
vpd pd 0 pulse({vddl} 0 {start+3u} {edge} {edge} 225u {period})
vawake awake 0 pulse(0 {vddl} {start+3u} {edge} {edge} 225u {period})
vcath cath 0 pulse(0 {vddl} {start+6u} {edge} {edge} 100u {period})
vanod anod 0 pulse(0 {vddl} {start+126u} {edge} {edge} 100u {period})
vpredischarge dis late pulse(0 {vddl} {start} {edge} {edge} 3u {period})
vdischarge late 0 pulse(0 {vddl} {start+228u} {edge} {edge} 2500u {period})

* IP
ndut vdd vdac vddl 0 pd cath anod dis awake awake awake awake awake awake awake awake awake awake awake e1 e2 camtide_fit

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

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
