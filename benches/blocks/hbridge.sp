hbridge block testbench, cathodic then anodic phase at 1.5 mA
.include ../../ip/hbridge.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4

.param vdd=3.3

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
XREF NBIAS NBIAS 0 0 sg13_hv_nmos w=1u l=2u ng=1  $ reference unit, 5 uA at tt
VBIAS VBIAS 0 {vdd}
IREF VBIAS NBIAS 5u

* BRIDGE CONTROLS
VLOWC LOWC 0 PWL(0 0 1u 0 1.005u {vdd} 101.6u {vdd} 101.605u 0)
VHIGHC HIGHC 0 PWL(0 0 1.3u 0 1.305u {vdd} 101.3u {vdd} 101.305u 0)
VLOWA LOWA 0 PWL(0 0 121u 0 121.005u {vdd} 221.6u {vdd} 221.605u 0)
VHIGHA HIGHA 0 PWL(0 0 121.3u 0 121.305u {vdd} 221.3u {vdd} 221.305u 0)

* SINK STAND-IN
* The set current steps by segments of 1, 3, 3 and 3 units of 150 uA. The
* soft knee keeps SNK from going below ground while no electrode can feed it.
VSET SET 0 PWL(0 0 1u 0 1.01u 150u 6u 150u 6.01u 600u 6.3u 600u 6.31u 1.05m 6.6u 1.05m 6.61u 1.5m
+ 101u 1.5m 101.01u 0 121u 0 121.01u 150u 126u 150u 126.01u 600u 126.3u 600u 126.31u 1.05m
+ 126.6u 1.05m 126.61u 1.5m 221u 1.5m 221.01u 0)
BSINK SNK 0 I = v(SET) * (1 - exp(-max(v(SNK), 0) / 0.05))

* BRIDGE AND ELECTRODE
XDUT VDD 0 NBIAS LOWC HIGHC LOWA HIGHA E1 E2 SNK hbridge
* Both electrodes start discharged, as after the discharge phase
.ic v(E1)=0 v(E2)=0 v(DL)=0
RS E1 DL 1k
CDL DL E2 0.5u
RDL DL E2 25k
CP1 E1 0 5p
CP2 E2 0 5p

* ON-RESISTANCE CHECK
* Two copies at 3.0 V with one diagonal each closed and 1.9 mA forced through
* it, SNK held at 0.5 V.
VRON VRON 0 3.0
VSNKR SNKR 0 0.5
XRC VRON 0 NBIAS VRON VRON 0 0 EC1 EC2 SNKR hbridge
IRC EC2 EC1 1.9m
XRA VRON 0 NBIAS 0 0 VRON VRON EA1 EA2 SNKR hbridge
IRA EA1 EA2 1.9m

.control
tran 2n 225u 0 10n
let iel = (v(E1) - v(DL)) / 1k
let ivdd = -i(VDD)

* HIGH ELECTRODE RAMP
meas tran vsup find v(VDD) at=1u
* The anodic high electrode is still falling from the cathodic phase when its
* ramp starts, so both rise times run from the lowest point.
meas tran e2_min min v(E2) from=1.3u to=6u
meas tran e1_min min v(E1) from=121.3u to=126u
let e2_10 = e2_min + 0.1 * (vsup - e2_min)
let e2_90 = e2_min + 0.9 * (vsup - e2_min)
let e1_10 = e1_min + 0.1 * (vsup - e1_min)
let e1_90 = e1_min + 0.9 * (vsup - e1_min)
let v10 = 0.1 * vsup
meas tran t2_10 when v(E2) = e2_10 rise=1 from=1.3u
meas tran t2_90 when v(E2) = e2_90 rise=1 from=1.3u
meas tran t1_10 when v(E1) = e1_10 rise=1 from=121.3u
meas tran t1_90 when v(E1) = e1_90 rise=1 from=121.3u
meas tran tg_b when v(XDUT.GPB) = v10 fall=1 from=1.3u
meas tran tg_a when v(XDUT.GPA) = v10 fall=1 from=121.3u
let rise_cath_us = (t2_90 - t2_10) * 1e6
let rise_anod_us = (t1_90 - t1_10) * 1e6
let high_90_cath_us = (t2_90 - 1.3u) * 1e6
let high_90_anod_us = (t1_90 - 121.3u) * 1e6
let gate_low_cath_us = (tg_b - 1.3u) * 1e6
let gate_low_anod_us = (tg_a - 121.3u) * 1e6
print e2_min e1_min
print rise_cath_us rise_anod_us high_90_cath_us high_90_anod_us gate_low_cath_us gate_low_anod_us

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

* SUPPLY CURRENT AT THE EDGES
* Each window opens at one edge and closes before the next. While a high side
* is on, the excess over the electrode current is taken instead of the VDD current.
let iex = ivdd - abs(iel)
meas tran lowc_on max ivdd from=1u to=1.3u
meas tran highc_on max iex from=1.3u to=6u
meas tran sinkc_off max iex from=101u to=101.3u
meas tran highc_off max ivdd from=101.3u to=101.6u
meas tran lowc_off max ivdd from=101.6u to=110u
meas tran lowa_on max ivdd from=121u to=121.3u
meas tran higha_on max iex from=121.3u to=126u
meas tran sinka_off max iex from=221u to=221.3u
meas tran higha_off max ivdd from=221.3u to=221.6u
meas tran lowa_off max ivdd from=221.6u to=225u
meas tran idd_phase avg iex from=96u to=101u
let idd_lowc_on_ua = lowc_on * 1e6
let idd_highc_on_ua = highc_on * 1e6
let idd_sinkc_off_ua = sinkc_off * 1e6
let idd_highc_off_ua = highc_off * 1e6
let idd_lowc_off_ua = lowc_off * 1e6
let idd_lowa_on_ua = lowa_on * 1e6
let idd_higha_on_ua = higha_on * 1e6
let idd_sinka_off_ua = sinka_off * 1e6
let idd_higha_off_ua = higha_off * 1e6
let idd_lowa_off_ua = lowa_off * 1e6
let idd_static_ua = idd_phase * 1e6
print idd_lowc_on_ua idd_highc_on_ua idd_sinkc_off_ua idd_highc_off_ua idd_lowc_off_ua
print idd_lowa_on_ua idd_higha_on_ua idd_sinka_off_ua idd_higha_off_ua idd_lowa_off_ua
print idd_static_ua

* ON-RESISTANCE AT 1.9 MA
op
let ron_mpb = (v(VRON) - v(EC2)) / 1.9m
let ron_mna = (v(EC1) - v(SNKR)) / 1.9m
let ron_mpa = (v(VRON) - v(EA1)) / 1.9m
let ron_mnb = (v(EA2) - v(SNKR)) / 1.9m
print ron_mpa ron_mpb ron_mna ron_mnb
.endc

.end
