hbridge block testbench, precharge, cathodic and anodic phase at 1.5 mA
.include ../../ip/hbridge.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4

.param vdd=3.3

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
XREFN NBIAS NBIAS 0 0 sg13_hv_nmos w=1u l=2u ng=1  $ reference unit
VBIAS VBIAS 0 {vdd}
IREFN VBIAS NBIAS 5u
XREFP PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1  $ reference unit
IREFP PBIAS 0 5u
VPDH PDH 0 PWL(0 {vdd} 0.5u {vdd} 0.505u 0)

* BRIDGE CONTROLS
VLOWC LOWC 0 PWL(0 0 1u 0 1.005u {vdd} 101.3u {vdd} 101.305u 0)
VHIGHC HIGHC 0 PWL(0 0 1u 0 1.005u {vdd} 121.9u {vdd} 121.905u 0)
VLOWA LOWA 0 PWL(0 0 121u 0 121.005u {vdd} 221.3u {vdd} 221.305u 0)
VHIGHA HIGHA 0 PWL(0 0 1u 0 1.005u {vdd} 1.9u {vdd} 1.905u 0 122.1u 0 122.105u {vdd} 221.6u {vdd} 221.605u 0)

* SINK STAND-IN
* The set current steps by segments of 1, 3, 3 and 3 units of 150 uA. The
* soft knee keeps SNK from going below ground while no electrode can feed it.
VSET SET 0 PWL(0 0 1.9u 0 1.91u 150u 2.1u 150u 2.11u 600u 2.4u 600u 2.41u 1.05m 2.7u 1.05m 2.71u 1.5m
+ 101u 1.5m 101.01u 150u 101.3u 150u 101.31u 0 121.9u 0 121.91u 150u 122.1u 150u 122.11u 600u
+ 122.4u 600u 122.41u 1.05m 122.7u 1.05m 122.71u 1.5m 221u 1.5m 221.01u 150u 221.3u 150u 221.31u 0)
BSINK SNK 0 I = v(SET) * (1 - exp(-max(v(SNK), 0) / 0.05))

* BRIDGE AND ELECTRODE
XDUT VDD 0 PBIAS NBIAS PDH LOWC HIGHC LOWA HIGHA E1 E2 SNK hbridge
* Both electrodes start discharged, as after the discharge phase
.ic v(E1)=0 v(E2)=0 v(DL)=0
RS E1 DL 1k
CDL DL E2 0.5u
RDL DL E2 25k
CP1 E1 0 5p
CP2 E2 0 5p

* ON-RESISTANCE CHECK
* Two copies at 3.0 V with one diagonal each closed and 1.9 mA forced through
* it, SNK held at 0.5 V. They take PBIAS from a diode of their own, because the
* pull-ups must be biased from the supply that they sit on.
VRON VRON 0 3.0
XREFR PBIASR PBIASR VRON VRON sg13_hv_pmos w=2u l=2u ng=1  $ reference unit
IREFR PBIASR 0 5u
VSNKR SNKR 0 0.5
XRC VRON 0 PBIASR NBIAS 0 VRON VRON 0 0 EC1 EC2 SNKR hbridge
IRC EC2 EC1 1.9m
XRA VRON 0 PBIASR NBIAS 0 0 0 VRON VRON EA1 EA2 SNKR hbridge
IRA EA1 EA2 1.9m

.control
save all @n.xdut.xmpa.nsg13_hv_pmos[ids] @n.xdut.xmpb.nsg13_hv_pmos[ids]
tran 2n 225u 0 10n
let iel = (v(E1) - v(DL)) / 1k
meas tran vsup find v(VDD) at=1u

* PRECHARGE
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup
meas tran t1_10 when v(E1) = v10 rise=1 from=1u
meas tran t1_90 when v(E1) = v90 rise=1 from=1u
meas tran t2_10 when v(E2) = v10 rise=1 from=1u
meas tran t2_90 when v(E2) = v90 rise=1 from=1u
let rise_e1_us = (t1_90 - t1_10) * 1e6
let rise_e2_us = (t2_90 - t2_10) * 1e6
let high_90_e1_us = (t1_90 - 1u) * 1e6
let high_90_e2_us = (t2_90 - 1u) * 1e6
print rise_e1_us rise_e2_us high_90_e1_us high_90_e2_us

* ELECTRODE EXCURSIONS
* higher and lower of the two electrodes
let ehigh = 0.5 * (v(E1) + v(E2) + abs(v(E1) - v(E2)))
let elow = 0.5 * (v(E1) + v(E2) - abs(v(E1) - v(E2)))
meas tran top_cath max ehigh from=1u to=102u
meas tran top_inter max ehigh from=102u to=121u
meas tran top_anod max ehigh from=121u to=225u
meas tran bottom_cath min elow from=1u to=102u
meas tran bottom_inter min elow from=102u to=121u
meas tran bottom_anod min elow from=121u to=225u
let above_vdd_cath_mv = (top_cath - vsup) * 1e3
let above_vdd_inter_mv = (top_inter - vsup) * 1e3
let above_vdd_anod_mv = (top_anod - vsup) * 1e3
let lowest_cath_mv = bottom_cath * 1e3
let lowest_inter_mv = bottom_inter * 1e3
let lowest_anod_mv = bottom_anod * 1e3
print above_vdd_cath_mv above_vdd_inter_mv above_vdd_anod_mv
print lowest_cath_mv lowest_inter_mv lowest_anod_mv

* HIGH-SIDE RELEASE
* Each gate runs from its input's fall to 90% of the supply on the 5 uA pull-up.
meas tran tga_cath when v(XDUT.GPA) = v90 rise=1 from=1.9u
meas tran tgb_anod when v(XDUT.GPB) = v90 rise=1 from=121.9u
meas tran tga_off when v(XDUT.GPA) = v90 rise=1 from=221.6u
let release_cath_us = (tga_cath - 1.9u) * 1e6
let release_anod_us = (tgb_anod - 121.9u) * 1e6
let release_off_us = (tga_off - 221.6u) * 1e6
print release_cath_us release_anod_us release_off_us

* ANODIC CATCH
* A high side counts as closed while it carries a tenth of the first unit.
let impa = @n.xdut.xmpa.nsg13_hv_pmos[ids]
let impb = @n.xdut.xmpb.nsg13_hv_pmos[ids]
meas tran t_catch when impa = 15u rise=1 from=122.1u
meas tran t_let_go when impb = 15u fall=1 from=121.9u
let catch_us = (t_catch - 122.1u) * 1e6
let let_go_us = (t_let_go - 121.9u) * 1e6
let catch_lead_us = (t_let_go - t_catch) * 1e6
print catch_us let_go_us catch_lead_us

* OVERSHOOT
meas tran ifin_cath avg iel from=96u to=101u
meas tran ifin_anod avg iel from=216u to=221u
meas tran ipk_cath min iel from=1u to=101u
meas tran ipk_anod max iel from=121u to=221u
let ifin_cath_ma = -ifin_cath * 1e3
let ifin_anod_ma = ifin_anod * 1e3
let overshoot_cath_pct = (ipk_cath / ifin_cath - 1) * 100
let overshoot_anod_pct = (ipk_anod / ifin_anod - 1) * 100
print ifin_cath_ma ifin_anod_ma overshoot_cath_pct overshoot_anod_pct

* ON-RESISTANCE AT 1.9 MA
op
let ron_mpb = (v(VRON) - v(EC2)) / 1.9m
let ron_mna = (v(EC1) - v(SNKR)) / 1.9m
let ron_mpa = (v(VRON) - v(EA1)) / 1.9m
let ron_mnb = (v(EA2) - v(SNKR)) / 1.9m
print ron_mpa ron_mpb ron_mna ron_mnb
.endc

.end
