Camtide logic supply lost in the middle of a cathodic phase
.include ../../ip/core.spice
.include ../../ip/camtide.spice

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade, a Newton attempt of the kit's
* MOS model then runs off to NaN, and ngspice stops with "timestep too small".
.options trtol=1

.param tloss=25u

* SUPPLIES
* VDDL and the logic rail fall to 0 V in 10 ns at tloss, with VDD and VDAC still up.
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0)
vlogic vddlbs 0 pwl(0 0 2u {vddl} {tloss} {vddl} {tloss+10n} 0)
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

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

.save v(vddl) i(vie) v(xdut.vddlok) v(xdut.xdet.sense)

.control
* The step is held at 10 ns. With the longer steps used before, the Newton iteration failed
* in the junction network of the kit's hv MOS model at switching edges and ngspice stopped
* with "timestep too small".
tran 10n 45u 0 10n

* The cathodic current leaves the tissue through E1, so it is the negative of i(vie).
meas tran vddl_top max v(vddl)
let vddl_half = vddl_top / 2
meas tran t_lost when v(vddl)=$&vddl_half fall=1
let t_before = t_lost - 3u
let ie = i(vie)
let cathodic = -ie
meas tran phase_mean avg cathodic from=$&t_before to=$&t_lost
let phase_ma = phase_mean * 1e3
echo phase_ma = $&phase_ma

* The current must fall below 0.1 uA within 1 us of the loss and stay there to the end,
* 20 us later.
let ie_abs = abs(ie)
meas tran t_quiet when ie_abs=0.1u fall=last
let t_off_us = (t_quiet - t_lost) * 1e6
echo t_off_us = $&t_off_us
let t_settled = t_lost + 1u
meas tran ie_after max ie_abs from=$&t_settled to=45u
let ie_after_ua = ie_after * 1e6
echo ie_after_ua = $&ie_after_ua

meas tran sense_min_v min v(xdut.xdet.sense) from=$&t_lost to=45u
rusage time totiter traniter tranpoints accept rejected
.endc
.end
