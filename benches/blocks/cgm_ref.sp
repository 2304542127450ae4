cgm_ref block testbench

.include ../../ip/cgm_ref.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* SUPPLIES
VDD VDD 0 PWL(0 {vdd} 1 {vdd})
VSS VSS 0 0
VPD PDH_SRC 0 PWL(0 {vdd} 20u {vdd} 20.005u 0)
RPD PDH_SRC PDH 1k

* DEVICE UNDER TEST
XREF VDD VSS PDH PBIAS NBIAS cgm_ref

* UNIT LOADS
XMPL PDRAIN PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMNL NDRAIN NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
VPL PDRAIN 0 1.65
VNL NDRAIN 0 1.65
CGP PBIAS VSS 0.5p $ gate load of the other blocks, estimate
CGN NBIAS VSS 0.2p $ gate load of the other blocks, estimate

.control
tran 5n 40u
let ip = i(VPL)
let in = -i(VNL)
meas tran iunit_p_ua find ip at=39u
meas tran iunit_n_ua find in at=39u
meas tran idd_pd_ua find i(VDD) at=19u
let errp = abs(ip/iunit_p_ua - 1)
let errn = abs(in/iunit_n_ua - 1)
meas tran tsp when errp=0.02 cross=last
meas tran tsn when errn=0.02 cross=last
let iunit_p_ua = iunit_p_ua*1e6
let iunit_n_ua = iunit_n_ua*1e6
let idd_pd_ua = -idd_pd_ua*1e6
let tsettle_p_us = (tsp - 20u)*1e6
let tsettle_n_us = (tsn - 20u)*1e6
meas tran idd_run find i(VDD) at=39u
let idd_run_ua = -idd_run*1e6
print iunit_p_ua iunit_n_ua tsettle_p_us tsettle_n_us idd_pd_ua idd_run_ua

* SLOW SUPPLY RAMP, PDH LOW
alter @VDD[pwl] = [ 0 0 1m $&vsupply 2m $&vsupply ]
alter @VPD[pwl] = [ 0 0 2m 0 ]
tran 50n 1.2m
let ip = i(VPL)
let in = -i(VNL)
meas tran iramp_p find ip at=1.19m
meas tran iramp_n find in at=1.19m
let iramp_p_ua = iramp_p*1e6
let iramp_n_ua = iramp_n*1e6
print iramp_p_ua iramp_n_ua
.endc
.end
