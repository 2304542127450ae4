Camtide reference start-up, slow supply ramp and power-down release
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cgm_ref.spice
.param vdd=3.3

* SUPPLY AND POWER-DOWN
* VDD ramps over 1 ms with PDH low, then PDH is pulsed for 100 us and released.
vvdd vdd 0 pwl(0 0 1m {vdd})
vpdh pdhv 0 pwl(0 0 1.2m 0 1.205m {vdd} 1.3m {vdd} 1.305m 0)
rpdh pdhv pdh 1k
xref vdd 0 pdh pbias nbias cgm_ref

* REFERENCE UNIT LOADS
* A PMOS unit copy into a diode-connected NMOS unit, as the DAC and sink bias see it,
* and an NMOS unit copy, as the delay cells see it.
xmpu pout pbias vdd vdd sg13_hv_pmos w=2u l=2u
vmeasp pout pdiode 0
xmnd pdiode pdiode 0 0 sg13_hv_nmos w=1u l=2u
xmnu nout nbias 0 0 sg13_hv_nmos w=1u l=2u
vmeasn vdd nout 0
cwpbias pbias 0 150f
cwnbias nbias 0 150f

.control
tran 0.5u 1.35m
rusage totiter traniter tranpoints accept rejected
meas tran iref_ramp avg i(vmeasp) from=1.15m to=1.19m
meas tran iref_release avg i(vmeasp) from=1.33m to=1.35m
meas tran iref_n_release avg i(vmeasn) from=1.33m to=1.35m
let iref_ua = iref_ramp * 1e6
print iref_ua
let iref_ua = iref_release * 1e6
print iref_ua
let inref_ua = iref_n_release * 1e6
print inref_ua
.endc
.end
