* REFERENCE, ONSET AND DISCHARGE
* The analog chain below the level shifters, from power-down through two shortened cathodic
* phases into the electrode, low range and then high range: wake-up, onset and turn-off of each,
* then discharge with DIS and PD asserted. The high-range phase leaves about 60 mV on the double
* layer for the discharge switches to carry. Both polarities run the same onset sequence, so the
* anodic phase is left out.

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade and ngspice stops.
.options trtol=1

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})

* CONTROLS
* VDD-level commands as the level shifters give them, through 1 kOhm with 20 ns edges:
* predischarge from 2 us to 5 us, wake at 5 us, cathodic in low range from 8 us to 18 us, RNGH
* high at 19 us, cathodic in high range from 20 us to 40 us, settle, discharge from 42 us.
* The low-range phase runs first so that it starts on an empty double layer, as after a
* discharge. After the high-range phase the precharge of E1 drives about a third of the
* low-range current back through the tissue.
.param tr=20n
vpdh pdhs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0 42u 0 {42u+tr} {vdd})
vdish dishs 0 pwl(0 0 2u 0 {2u+tr} {vdd} 5u {vdd} {5u+tr} 0 42u 0 {42u+tr} {vdd})
vcathh cathhs 0 pwl(0 0 8u 0 {8u+tr} {vdd} 18u {vdd} {18u+tr} 0 20u 0 {20u+tr} {vdd} 40u {vdd} {40u+tr} 0)
vth ths 0 pwl(0 0 5u 0 {5u+tr} {vdd} 42u {vdd} {42u+tr} 0)
vrngh rnghs 0 pwl(0 0 19u 0 {19u+tr} {vdd} 42u {vdd} {42u+tr} 0)
vok oks 0 pwl(0 0 2u {vdd})
rpdh pdhs pdh 1k
rdish dishs dish 1k
rcathh cathhs cathh 1k
ranodh 0 anodh 1k
rth ths th 1k
rrngh rnghs rngh 1k
rok oks vddlok 1k

* CHAIN
xref vdd 0 pdh pbias nbias cgm_ref
xonset vdd 0 pbias nbias pdh vddlok cathh anodh dish rngh lowc highc lowa higha
+ seg0 seg1 seg2 seg3 disen nramp onset
xcore vdac vdd 0 pbias nramp pdh th th th th th th th th th th
+ seg0 seg1 seg2 seg3 lowc highc lowa higha e1 e2 core
xdis vdd 0 disen e1 e2 discharge

* WIRE LOADS
* As in the top level.
cwpbias pbias 0 150f
cwnbias nbias 0 150f
cwnramp nramp 0 150f
cwpdh pdh 0 100f
cwe1 e1 0 400f
cwe2 e2 0 400f
cwdisen disen 0 50f

* ELECTRODE
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save v(pdh) v(dish) v(cathh) i(vie) i(vvdac) v(e1) v(e2)

.control
tran 0.2u 50u
rusage all
let ie = i(vie)
let idac = -i(vvdac)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata onset.txt v(pdh) v(dish) v(cathh) ie idac v(e1) v(e2)
.endc
