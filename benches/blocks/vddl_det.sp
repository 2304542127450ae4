vddl_det block testbench

.include ../../ip/vddl_det.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=3.3
.options method=gear reltol=1e-4
.csparam vsupply={vsupply}

* SUPPLIES
VDD VDD 0 PWL(0 {vsupply} 1 {vsupply})
VSS VSS 0 0
VDDL VDDL_SRC 0 PWL(0 0 100u 0 1.1m 1.32 1.2m 1.2 1.4m 1.2 2.4m 0)
RDDL VDDL_SRC VDDL 100

* DEVICE UNDER TEST
XDET VDD VDDL VSS VDDLOK vddl_det
CLOAD VDDLOK VSS 20f $ interlock gate input

.control
* VDDL SWEEP UP AND DOWN
tran 0.2u 2.4m
let half = $&vsupply/2
meas tran t_rise when v(VDDLOK)=half rise=1
meas tran t_fall when v(VDDLOK)=half fall=1
meas tran vth_rise_v find v(VDDL) at=t_rise
meas tran vth_fall_v find v(VDDL) at=t_fall
meas tran idd_0 find i(VDD) at=90u
meas tran idd_12 find i(VDD) at=1.35m
let idd_vddl0_na = -idd_0*1e9
let idd_vddl12_na = -idd_12*1e9
print vth_rise_v vth_fall_v idd_vddl0_na idd_vddl12_na

* VDD RAMP WITH VDDL AT 0 V
alter @VDD[pwl] = [ 0 0 10u $&vsupply 1 $&vsupply ]
alter @VDDL[pwl] = [ 0 0 1 0 ]
tran 10n 20u
meas tran vddlok_max_v max v(VDDLOK)
meas tran vddlok_end_v find v(VDDLOK) at=19u
print vddlok_max_v vddlok_end_v
.endc
.end
