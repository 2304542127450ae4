sink block testbench

.include ../../ip/sink.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
.param vdd=3.3

* SUPPLY
VVDD VDD 0 {vdd}

* PBIAS STAND-IN
IPB PBIAS 0 5u
XMREF PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1  $ reference unit
CwPBIAS PBIAS 0 200f  $ wire-load estimate

* STATIC RUN
* High range with OUT at 0.45, 0.6, 1.0 and 2.0 V, a ramp from 1.0 V down to
* 0.2 V for the compliance, 0.5 and 1.1 V, then low range at the four levels.
IIN VDD IIN 150u
VOUT OUT 0 PWL(0 0.45 2u 0.45 2.01u 0.6 4u 0.6 4.01u 1.0 6u 1.0 6.01u 2.0 8u 2.0 8.01u 1.0 9u 1.0 19u 0.2 20u 0.2 20.01u 0.5 22u 0.5 22.01u 1.1 24u 1.1 24.01u 0.45 26u 0.45 26.01u 0.6 28u 0.6 28.01u 1.0 30u 1.0 30.01u 2.0)
VPDH PDH 0 0
VS0 SEG0 0 {vdd}
VS1 S1 0 PWL(0 {vdd} 24u {vdd} 24.01u 0)
RS1 S1 SEG1 500
RS2 SEG1 SEG2 1
RS3 SEG1 SEG3 1
XS VDD 0 PBIAS PDH IIN OUT SEG0 SEG1 SEG2 SEG3 sink

* SWITCHING RUN
* Wake from power-down at 1 us with 100 uA from the DAC, then the segments
* turn on 0.3 us apart into 1 kOhm from 2 V, ending near 1.0 V.
VPDHW PDHS 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
RPDHW PDHS PDHW 500
IINW VDD IINW PWL(0 0 1u 0 1.05u 100u)
VSW0 T0 0 PWL(0 0 3u 0 3.002u {vdd})
VSW1 T1 0 PWL(0 0 3.3u 0 3.302u {vdd})
VSW2 T2 0 PWL(0 0 3.6u 0 3.602u {vdd})
VSW3 T3 0 PWL(0 0 3.9u 0 3.902u {vdd})
RSW0 T0 SEGW0 500
RSW1 T1 SEGW1 500
RSW2 T2 SEGW2 500
RSW3 T3 SEGW3 500
VLOAD LOAD 0 2.0
RLOAD LOAD OUTW 1k
XSW VDD 0 PBIAS PDHW IINW OUTW SEGW0 SEGW1 SEGW2 SEGW3 sink

.control
set width=120

* STATIC, 150 UA AND 190 UA
foreach iin_ua 150 190
  let iref = $iin_ua * 1e-6
  alter IIN dc = $&iref
  tran 5n 32u
  let iout = -vout#branch
  meas tran hi_0v45 avg iout from=1.7u to=1.9u
  meas tran hi_0v6 avg iout from=3.7u to=3.9u
  meas tran hi_1v0 avg iout from=5.7u to=5.9u
  meas tran hi_2v0 avg iout from=7.7u to=7.9u
  meas tran hi_0v5 avg iout from=21.7u to=21.9u
  meas tran hi_1v1 avg iout from=23.7u to=23.9u
  meas tran lo_0v45 avg iout from=25.7u to=25.9u
  meas tran lo_0v6 avg iout from=27.7u to=27.9u
  meas tran lo_1v0 avg iout from=29.7u to=29.9u
  meas tran lo_2v0 avg iout from=31.7u to=31.9u
  let ratio_hi_0v45 = hi_0v45 / iref
  let ratio_hi_0v6 = hi_0v6 / iref
  let ratio_hi_1v0 = hi_1v0 / iref
  let ratio_hi_2v0 = hi_2v0 / iref
  let ratio_lo_0v45 = lo_0v45 / iref
  let ratio_lo_0v6 = lo_0v6 / iref
  let ratio_lo_1v0 = lo_1v0 / iref
  let ratio_lo_2v0 = lo_2v0 / iref
  let delta_0v5_1v1_pct = 100 * (hi_1v1 - hi_0v5) / hi_1v0
  let limit = 0.99 * hi_1v0
  meas tran compliance_v find v(out) when iout=$&limit from=9u to=19u
  echo "iin_ua = $iin_ua"
  print ratio_hi_0v45 ratio_hi_0v6 ratio_hi_1v0 ratio_hi_2v0
  print ratio_lo_0v45 ratio_lo_0v6 ratio_lo_1v0 ratio_lo_2v0
  print delta_0v5_1v1_pct compliance_v
end

* SWITCHING
* Settling is the last time outside 1% of the final value, and the mirror
* gate band of 0.5 mV is about 1% in current.
tran 1n 4.5u
let iload = -vload#branch
meas tran gate_final avg v(iinw) from=2.8u to=2.9u
let late = (abs(v(iinw) - gate_final) gt 0.5m) * (time gt 1u) * (time lt 2.9u)
let gate_settle_us = (vecmax(late * time) - 1u) / 1u
print gate_final gate_settle_us
let edges = vector(4) * 0.3u + 3u
foreach step 0 1 2 3
  let t_on = edges[$step]
  let t_end = t_on + 0.3u
  if $step = 3
    let t_end = 4.5u
  end
  let t_avg = t_end - 50n
  meas tran step_final avg iload from=$&t_avg to=$&t_end
  meas tran step_peak max iload from=$&t_on to=$&t_end
  let late = (abs(iload - step_final) gt 0.01 * step_final) * (time gt t_on) * (time lt t_avg)
  let settle_us = (vecmax(late * time) - t_on) / 1u
  let overshoot_pct = 100 * (step_peak - step_final) / step_final
  echo "segment = $step"
  print step_final settle_us overshoot_pct
end
.endc

.end
