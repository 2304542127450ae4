* DAC AND SINK GAIN
* The drawn core on the reference with every thermometer bit set, into 1 kOhm of tissue, in
* four static states of 7 us each: high range cathodic, high range anodic, low range anodic and
* low range cathodic. The gain of each is the mean over the last microsecond of its state.

.options trtol=1

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})

* CONTROLS
* VDD-level commands through 1 kOhm with 20 ns edges. Power-down until 3 us, then the
* diagonals and ranges in turn, each opened 20 ns before the next one closes.
.param tr=20n
vpdh pdhs 0 pwl(0 {vdd} 3u {vdd} {3u+tr} 0)
vth ths 0 pwl(0 0 3u 0 {3u+tr} {vdd})
vcath cathss 0 pwl(0 0 3u 0 {3u+tr} {vdd} 10u {vdd} {10u+tr} 0 24.04u 0 {24.04u+tr} {vdd})
vanod anodss 0 pwl(0 0 10.04u 0 {10.04u+tr} {vdd} 24u {vdd} {24u+tr} 0)
vupper uppers 0 pwl(0 0 3u 0 {3u+tr} {vdd} 17u {vdd} {17u+tr} 0)
rpdh pdhs pdh 1k
rth ths th 1k
rcath cathss cath 1k
ranod anodss anod 1k
rupper uppers upper 1k

* BIAS
xref vdd 0 pdh pbias nbias cgm_ref
cwpbias pbias 0 150f
cwnbias nbias 0 150f
cwpdh pdh 0 100f

* CORE
* The ramp bias port takes the reference's NBIAS, which the onset block copies in high range.
xcore vdac vdd 0 pbias nbias pdh th th th th th th th th th th th upper upper upper
+ cath cath anod anod e1 e2 core

* LOAD
vie e1 tissue 0
rtissue tissue e2 1k
cwe1 e1 0 5.4p
cwe2 e2 0 5.4p

.save i(vie) i(vvdac)

.control
tran 0.2u 31u
rusage all
meas tran i_hi_cath avg i(vie) from=9u to=10u
meas tran i_hi_anod avg i(vie) from=16u to=17u
meas tran i_lo_anod avg i(vie) from=23u to=24u
meas tran i_lo_cath avg i(vie) from=30u to=31u
meas tran dac_hi avg i(vvdac) from=9u to=10u
meas tran dac_lo avg i(vvdac) from=30u to=31u
.endc
