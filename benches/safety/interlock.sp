Camtide interlock, every combination of the shifted PD, CATH, ANOD, DIS and VDDLOK bits
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../ip/cgm_ref.spice
.include ../../ip/onset.spice
.include ../../ip/idac.spice
.include ../../ip/sink.spice
.include ../../ip/hbridge.spice
.include ../../ip/core.spice
.include ../../ip/discharge.spice
.param vdd=3.3

* Nodes held only by leakage (off stacks) stall Newton at the segment steps (timestep
* too small). A 1 GOhm shunt on every node steadies them, and it moves the electrode
* current by a few nA at most. Every bias node of these blocks carries microamps.
.options method=gear reltol=1e-4 rshunt=1e9

* COMBINATION
* code = 16 PD + 8 CATH + 4 ANOD + 2 DIS + VDDLOK, applied at tcmd after a sleep from power-up.
.param code=0 tcmd=4u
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

.save v(pdh) v(cathh) v(anodh) v(dish) v(vddlok) i(vie) i(vvdd) i(vvdac)
.save v(e1) v(e2) v(lowc) v(highc) v(lowa) v(higha) v(disen)

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 0.1u 16u
  let ie = i(vie)
  let idd = -i(vvdd)
  let idac = -i(vvdac)
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata interlock_{$code}.txt v(pdh) v(cathh) v(anodh) v(dish) v(vddlok) ie idd idac v(e1) v(e2) v(disen)
  destroy all
end
.endc
.end
