* MODEL SEQUENCE
* The specification's pulse at high-range full scale, from pulse sources with the sequencer's
* default lengths and 20 ns edges: predischarge 3 us, wake 3 us, cathodic 100 us, interphase
* 20 us, anodic 100 us, settle 2 us and discharge 2500 us, 200 pulses per second. The
* co-simulated sequencer backs the model's larger steps into times that Icarus has already run,
* and its testbench drives the model through the RTL instead.

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})

* SEQUENCE
* The first pulse starts at 50 us, as the co-simulated sequencer's does after its DISCHARGE
* after reset. Range and code follow the awake states as the sequencer gives them, high range
* and code 10.
.param period=5m edge=20n start=50u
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
