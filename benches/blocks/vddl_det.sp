vddl_det block testbench, thresholds, loss delay, static currents and power-up

.include ../../ip/vddl_det.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4

.param vdd=3.3
.param vddl=1.2
.csparam vsupply={vdd}
.csparam vlogic={vddl}

* SUPPLIES
VDD VDD 0 PWL(0 0 2u {vdd} 1 {vdd})
VDDL VDDL 0 PWL(0 0 1 0)
VSS VSS 0 0

* DETECTOR AND LOAD
XDET VDD VDDL VSS VDDLOK vddl_det
CLOAD VDDLOK VSS 20f $ interlock gate input

.save v(VDDLOK) v(VDDL) v(XDET.SENSE) i(VDD) i(VDDL)

.control
let half = $&vsupply / 2
let vnom = $&vlogic

* FAST VDD RAMP WITH VDDL AT 0 V
tran 5n 20u uic
meas tran vddlok_max_fast_ramp_v max v(VDDLOK)

* SLOW VDD RAMP WITH VDDL AT 0 V
alter @VDD[pwl] = [ 0 0 1m $&vsupply 1 $&vsupply ]
tran 0.5u 1.1m uic
meas tran vddlok_max_slow_ramp_v max v(VDDLOK)

* SLOW VDDL RAMPS
* VDDL rises over 1 ms, holds, falls over 1 ms and stays at 0 V.
alter @VDD[pwl] = [ 0 0 10u $&vsupply 1 $&vsupply ]
alter @VDDL[pwl] = [ 0 0 0.2m 0 1.2m $&vlogic 1.6m $&vlogic 2.6m 0 1 0 ]
tran 0.5u 3.0m 0 0.5u uic
meas tran t_rise when v(VDDLOK)=half rise=1
meas tran t_fall when v(VDDLOK)=half fall=1
meas tran vth_rise_v find v(VDDL) at=t_rise
meas tran vth_fall_v find v(VDDL) at=t_fall
meas tran t_rise_last when v(VDDLOK)=half rise=last
meas tran t_fall_last when v(VDDLOK)=half fall=last
* A clean ramp gives one edge each way, so both spreads are zero.
let rise_spread_us = (t_rise_last - t_rise) * 1e6
let fall_spread_us = (t_fall_last - t_fall) * 1e6
meas tran idd_on avg i(VDD) from=1.4m to=1.6m
meas tran iddl_on avg i(VDDL) from=1.4m to=1.6m
meas tran idd_off avg i(VDD) from=2.8m to=3.0m
meas tran iddl_off avg i(VDDL) from=2.8m to=3.0m
let idd_vddl_nom_na = -idd_on * 1e9
let iddl_vddl_nom_na = -iddl_on * 1e9
let idd_vddl_0_na = -idd_off * 1e9
let iddl_vddl_0_na = -iddl_off * 1e9
print vth_rise_v vth_fall_v rise_spread_us fall_spread_us
print idd_vddl_nom_na iddl_vddl_nom_na idd_vddl_0_na iddl_vddl_0_na

* JOINT RAMP AND LOSS OF VDDL
* VDD and VDDL rise together in 2 us, VDDL steps to 0 V in 10 ns at 100 us.
alter @VDD[pwl] = [ 0 0 2u $&vsupply 1 $&vsupply ]
alter @VDDL[pwl] = [ 0 0 2u $&vlogic 100u $&vlogic 100.01u 0 1 0 ]
tran 1n 102u 0 2n uic
meas tran t_settle when v(VDDLOK)=half rise=1
meas tran vddlok_min_on_v min v(VDDLOK) from=10u to=100u
meas tran t_lost when v(VDDLOK)=half fall=1 td=99u
let settle_us = t_settle * 1e6
let fall_delay_ns = (t_lost - 100u) * 1e9
print settle_us vddlok_min_on_v fall_delay_ns

* SENSE carries the drain of the comparator NMOS, whose junction to the substrate must not
* be forward-biased when VDDL drops.
meas tran sense_min_v min v(XDET.SENSE) from=99u to=102u
let sense_min_mv = sense_min_v * 1e3
print sense_min_mv
.endc

.end
