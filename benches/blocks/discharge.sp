discharge block testbench, 0.3 V on the double layer
.include ../../ip/discharge.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3

* SUPPLY AND CONTROL
VDD VDD 0 {vdd}
VDISEN DISEN 0 PWL(0 0 10u 0 10.005u {vdd} 2.51m {vdd} 2.510005m 0)

* SWITCHES AND ELECTRODE
* The double layer starts at 0.3 V, E1 side positive, with both electrodes floating.
XDUT VDD 0 DISEN E1 E2 discharge
RS E1 DL 1k
CDL DL E2 0.5u ic=0.3
RDL DL E2 25k
CP1 E1 0 5p
CP2 E2 0 5p
.ic v(DL)=0.3 v(E1)=0.3 v(E2)=0

* ON-RESISTANCE CHECK
* A second copy with DISEN high and 1 mA forced into each switch
VRON VRON 0 {vdd}
XRON VRON 0 VRON R1 R2 discharge
IR1 0 R1 1m
IR2 0 R2 1m

.control
tran 100n 2.52m 0 1u uic

let vdl = v(DL) - v(E2)
meas tran vdl_start find vdl at=9u
meas tran vdl_end find vdl at=2.51m
meas tran e1_peak max v(E1) from=10u to=2.51m
meas tran e2_low min v(E2) from=10u to=2.51m
meas tran idd_static avg i(VDD) from=1m to=2.5m
let vdl_start_mv = vdl_start * 1e3
let vdl_end_mv = vdl_end * 1e3
let e2_low_mv = e2_low * 1e3
let idd_static_na = -idd_static * 1e9
print vdl_start_mv vdl_end_mv e2_low_mv idd_static_na

op
let ron_e1 = v(R1) / 1m
let ron_e2 = v(R2) / 1m
print ron_e1 ron_e2
.endc

.end
