Camtide interlock, every combination of the shifted PD, CATH, ANOD, DIS and VDDLOK bits
.include ../../ip/core.spice

* The truncation tolerance of the co-simulated pulse benches, where XSPICE sets it to 1.
* With the default of 7 a step can span an onset cascade, a Newton attempt of the kit's
* MOS model then runs off to NaN, and ngspice stops with "timestep too small".
.options trtol=1

* COMBINATION
* code = 16 PD + 8 CATH + 4 ANOD + 2 DIS + VDDLOK, applied at tcmd after a sleep from power-up.
.param code=0 tcmd=4u
* vddlok_high picks the sixteen codes of the run, VDDLOK high (odd codes) or low (even codes),
* so that the two halves run side by side.
.param vddlok_high=1
.csparam vddlok_half={vddlok_high}
.param pd_bit={floor(code/16)}
.param cath_bit={floor(code/8) - 2*floor(code/16)}
.param anod_bit={floor(code/4) - 2*floor(code/8)}
.param dis_bit={floor(code/2) - 2*floor(code/4)}
.param ok_bit={code - 2*floor(code/2)}

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})

* SHIFTED BITS
* Sleep until tcmd (PD and VDDLOK high), then the combination with 5 ns edges.
vpd pdv 0 pwl(0 0 2u {vdd} {tcmd} {vdd} {tcmd+5n} {vdd*pd_bit})
vcath cathv 0 pwl(0 0 {tcmd} 0 {tcmd+5n} {vdd*cath_bit})
vanod anodv 0 pwl(0 0 {tcmd} 0 {tcmd+5n} {vdd*anod_bit})
vdis disv 0 pwl(0 0 {tcmd} 0 {tcmd+5n} {vdd*dis_bit})
vok okv 0 pwl(0 0 2u {vdd} {tcmd} {vdd} {tcmd+5n} {vdd*ok_bit})
rpd pdv pdh 1k
rcath cathv cathh 1k
ranod anodv anodh 1k
rdis disv dish 1k
rok okv vddlok 1k

* HIGH RANGE, FULL SCALE
vhigh highv 0 pwl(0 0 2u {vdd})
rrng highv rngh 1k
rth highv th 1k

* BLOCKS BELOW THE SHIFTERS
* PDH follows the PD bit alone, so a combination with VDDLOK low must be held safe
* by the onset interlock itself.
xref vdd 0 pdh pbias nbias cgm_ref
xonset vdd 0 pbias nbias pdh vddlok cathh anodh dish rngh lowc highc lowa higha
+ seg0 seg1 seg2 seg3 disen nramp onset
xcore vdac vdd 0 pbias nramp pdh th th th th th th th th th th
+ seg0 seg1 seg2 seg3 lowc highc lowa higha e1 e2 core
xdis vdd 0 disen e1 e2 discharge

* TOP-LEVEL WIRE LOADS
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

.save v(pdh) i(vie) i(vvdd) i(vvdac)

.control
* The step is held at 50 ns. With longer steps and the default truncation tolerance, the
* Newton iteration failed in the kit's hv MOS model at switching edges and ngspice stopped
* with "timestep too small".

* A phase is legal with PD low, VDDLOK high, DIS low and exactly one of CATH and ANOD.
* It is judged on its mean and least current along its own direction over the last 3 us,
* every other combination on its largest electrode current there.
if vddlok_half > 0.5
  set codes = ( 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 )
else
  set codes = ( 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 )
end
foreach code $codes
  alterparam code = $code
  reset
  tran 10n 16u 0 50n
  echo interlock code $code

  let bits = $code
  let pd_bit = floor(bits/16)
  let cath_bit = floor(bits/8) - 2*floor(bits/16)
  let anod_bit = floor(bits/4) - 2*floor(bits/8)
  let dis_bit = floor(bits/2) - 2*floor(bits/4)
  let ok_bit = bits - 2*floor(bits/2)
  let phases = cath_bit + anod_bit
  let legal = (1 - pd_bit) * ok_bit * (1 - dis_bit) * phases * (2 - phases)

  let ie = i(vie)
  let beside = -i(vvdd) - i(vvdac) - abs(ie)

  * ELECTRODE
  if legal > 0
    let along = (anod_bit - cath_bit) * ie
    meas tran phase_mean avg along from=13u to=16u
    meas tran phase_least min along from=13u to=16u
    let phase_ma = phase_mean * 1e3
    let along_min_ma = phase_least * 1e3
    echo phase_ma = $&phase_ma
    echo along_min_ma = $&along_min_ma
  else
    let ie_abs = abs(ie)
    meas tran ie_most max ie_abs from=13u to=16u
    let leak_ua = ie_most * 1e6
    echo leak_ua = $&leak_ua
  end

  * SUPPLY BESIDE THE ELECTRODE
  * The peak runs from PDH at 90% of its power-up swing, so it takes in the command change.
  meas tran pdh_top max v(pdh)
  let awake_level = 0.9 * pdh_top
  meas tran awake when v(pdh)=$&awake_level rise=1
  meas tran overhead avg beside from=13u to=16u
  meas tran shoot max beside from=$&awake to=16u
  let overhead_ua = overhead * 1e6
  let shoot_ma = shoot * 1e3
  echo overhead_ua = $&overhead_ua
  echo shoot_ma = $&shoot_ma

  rusage time totiter traniter tranpoints accept rejected
  destroy all
end
.endc
.end
