Camtide core alone, high-range full scale, one cathodic and one anodic phase
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/core.spice
.include ../ip/idac.spice
.include ../ip/sink.spice
.include ../ip/hbridge.spice
.include ../ip/cgm_ref.spice
.param vdd=3.0

* SUPPLIES
* Both rails ramp up over 2 us with the core powered down, so the run starts
* from a defined state of the reference.
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})

* CONTROLS
* VDD-level commands as the onset block would give them, 20 ns edges through
* 1 kOhm. Wake at 5 us with every thermometer bit set. Each phase closes its
* low side with segment 0, the high side 0.3 us later, and segments 1 to 3
* 0.3 us apart after the high electrode has ramped. The phase's command falls
* at 110 us and 230 us, where segments 1 to 3 open, then the high side and the
* low side one step apart.
.param tr=20n
vpdh pdhs 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0)
vth thons 0 pwl(0 0 5u 0 {5u+tr} {vdd})
vlowc lowcs 0 pwl(0 0 10u 0 {10u+tr} {vdd} 110.6u {vdd} {110.6u+tr} 0)
vhighc highcs 0 pwl(0 0 10.3u 0 {10.3u+tr} {vdd} 110.3u {vdd} {110.3u+tr} 0)
vlowa lowas 0 pwl(0 0 130u 0 {130u+tr} {vdd} 230.6u {vdd} {230.6u+tr} 0)
vhigha highas 0 pwl(0 0 130.3u 0 {130.3u+tr} {vdd} 230.3u {vdd} {230.3u+tr} 0)
vseg0 seg0s 0 pwl(0 0 10u 0 {10u+tr} {vdd} 110.6u {vdd} {110.6u+tr} 0 130u 0 {130u+tr} {vdd} 230.6u {vdd} {230.6u+tr} 0)
vseg1 seg1s 0 pwl(0 0 12.6u 0 {12.6u+tr} {vdd} 110u {vdd} {110u+tr} 0 132.6u 0 {132.6u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vseg2 seg2s 0 pwl(0 0 12.9u 0 {12.9u+tr} {vdd} 110u {vdd} {110u+tr} 0 132.9u 0 {132.9u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vseg3 seg3s 0 pwl(0 0 13.2u 0 {13.2u+tr} {vdd} 110u {vdd} {110u+tr} 0 133.2u 0 {133.2u+tr} {vdd} 230u {vdd} {230u+tr} 0)
rpdh pdhs pdh 1k
rlowc lowcs lowc 1k
rhighc highcs highc 1k
rlowa lowas lowa 1k
rhigha highas higha 1k
rseg0 seg0s seg0 1k
rseg1 seg1s seg1 1k
rseg2 seg2s seg2 1k
rseg3 seg3s seg3 1k
rth0 thons th0 1k
rth1 thons th1 1k
rth2 thons th2 1k
rth3 thons th3 1k
rth4 thons th4 1k
rth5 thons th5 1k
rth6 thons th6 1k
rth7 thons th7 1k
rth8 thons th8 1k
rth9 thons th9 1k

* BIAS
* A copy of the reference, loaded with the wire estimates of the top level.
xref vdd 0 pdh pbias nbias cgm_ref
cwpbias pbias 0 150f
cwnbias nbias 0 150f
cwpdh pdh 0 100f

* CORE
xcore vdac vdd 0 pbias nbias pdh th0 th1 th2 th3 th4 th5 th6 th7 th8 th9
+ seg0 seg1 seg2 seg3 lowc highc lowa higha e1 e2 core

* ELECTRODE
* 1 kOhm tissue in series with the 0.5 uF double layer, which 25 kOhm shunts, 5 pF of pad on each side.
cwe1 e1 0 400f
cwe2 e2 0 400f
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.save i(vie) i(vvdac) v(e1) v(e2)

.control
tran 0.2u 240u
rusage all
let ie = i(vie)
let idac = -i(vvdac)

* FULL-SCALE ERROR
* Final current over the 5 us before the phase's command falls, against ten
* times the VDAC current in the same window.
meas tran ie_cath avg ie from=105u to=110u
meas tran idac_cath avg idac from=105u to=110u
meas tran ie_anod avg ie from=225u to=230u
meas tran idac_anod avg idac from=225u to=230u
let ie_cath_ma = -ie_cath * 1e3
let ie_anod_ma = ie_anod * 1e3
let idac_ua = idac_cath * 1e6
print ie_cath_ma ie_anod_ma idac_ua
let fs_error_pct = (-ie_cath / (10 * idac_cath) - 1) * 100
print fs_error_pct
let fs_error_pct = (ie_anod / (10 * idac_anod) - 1) * 100
print fs_error_pct
.endc
.end
