* Camtide sequencer testbench around the behavioural model

* SUPPLIES
vvdd vdd 0 pwl(0 0 2u 3.3)
vvdac vdac 0 pwl(0 0 2u 3.3)
vvddl vddl 0 pwl(0 0 2u 1.2)

* SEQUENCER AND CHECKER
* The clock, the host's writes and the checks run in Icarus, which prints each failed check.
.model checker d_cosim simulation="ivlng" sim_args=["seq_check.vvp"]
.model tologic adc_bridge in_low=0.36 in_high=0.84 rise_delay=1n fall_delay=1n
.model toanalog dac_bridge out_low=0 out_high=1.2 t_rise=5n t_fall=5n input_load=1f
vrst rstv 0 pwl(0 0 2.7u 0 2.71u 1.2)
arst [rstv] [rst_n] tologic
aseq [rst_n] [pd_d cath_d anod_d dis_d rng_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] checker
aout [pd_d cath_d anod_d dis_d rng_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [pd_s cath_s anod_s dis_s rng_s t9_s t8_s t7_s t6_s t5_s t4_s t3_s t2_s t1_s t0_s] toanalog

* LOGIC DRIVE
* Each pin is driven through 2 kOhm into 20 fF, about a small 1.2 V buffer and its wire.
rpd pd_s pd 2k
rcath cath_s cath 2k
ranod anod_s anod 2k
rdis dis_s dis 2k
rrng rng_s rng 2k
rt9 t9_s t9 2k
rt8 t8_s t8 2k
rt7 t7_s t7 2k
rt6 t6_s t6 2k
rt5 t5_s t5 2k
rt4 t4_s t4 2k
rt3 t3_s t3 2k
rt2 t2_s t2 2k
rt1 t1_s t1 2k
rt0 t0_s t0 2k
cpd pd 0 20f
ccath cath 0 20f
canod anod 0 20f
cdis dis 0 20f
crng rng 0 20f
ct9 t9 0 20f
ct8 t8 0 20f
ct7 t7 0 20f
ct6 t6 0 20f
ct5 t5 0 20f
ct4 t4 0 20f
ct3 t3 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f

* MODEL
ndut vdd vdac vddl 0 pd cath anod dis rng t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 e1 e2 camtide_va
.model camtide_va camtide_model

* ELECTRODE
* 1 kOhm tissue in series with the 0.5 uF double layer, which 25 kOhm shunts, and 5 pF of pad on each side.
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

.options method=gear reltol=1e-4
.save v(pd) v(cath) v(anod) v(dis) v(rng) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) i(vie)

.control
pre_osdi camtide.osdi
set num_threads=1

* The checker's schedule ends at 11.13 ms, where it prints its summary. The maximum step is the
* co-simulation's time unit, so that a rejected step never backs up past a time that Icarus has
* already run, which it reports as a time reversal.
tran 0.1u 11.16m 0 0.1u
rusage all

* CHARGE OF EACH PHASE
* A phase's charge is the electrode current from its command's rise to the next command's rise
* (PD's after the anodic phase), as in the pulse testbenches. It is held to code x unit current x
* command width, less the charge that the onset loses and plus what the turn-off gives back. In
* high range the first step starts after delay_first and rises with tau_first, the other units
* reach half after delay and then rise through the second-order section, which loses
* 2 zeta / omega, and the first step's tail lasts tau_tail. In low range the first unit is the
* whole current, with delay_first_lo, tau_first_lo and tau_tail_lo.
let unit_hi = @camtide_va[unit_hi]
let unit_lo = @camtide_va[unit_lo]
let gain_hi = @camtide_va[anodic_gain]
let gain_lo = @camtide_va[anodic_gain_lo]
let first = @camtide_va[first]
let lost_hi = first * (@camtide_va[delay_first] + @camtide_va[tau_first])
let lost_hi = lost_hi + (1 - first) * (@camtide_va[delay] + @camtide_va[zeta] / (pi * @camtide_va[f_onset]))
let tail_hi = first * @camtide_va[tau_tail]
let lost_lo = @camtide_va[delay_first_lo] + @camtide_va[tau_first_lo]
let tail_lo = @camtide_va[tau_tail_lo]
let code_sum = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9)) / 1.2

* Tolerance: 1% of the charge and 25 pC. The tissue charges the low electrode's 5 pF pad to about
* VDD when the high side closes (16.5 pC at 3.3 V), and a one-cycle SETTLE or INTERPHASE cuts the
* last 0.3% of the turn-off tail. A WAKE shorter than 3 cycles leaves the model's discharge switch
* partly on at the cathodic onset and adds up to 0.4 nC, so every pulse whose charge is held has
* a WAKE of 3 cycles or more.
let relative = 0.01
let pad = 25p

* Pulse 2 runs every length at one cycle. Its phases are shorter than the onset and its WAKE
* leaves the model's discharge switch 4% on, so its charge is printed and not held.
let pulses = 13
compose held values 1 0 1 1 1 1 1 1 1 1 1 1 1

* PHASES IN THE RUN
* Edges are counted before any is measured, so that a sequencer that drops or cuts a phase fails a
* check instead of a measurement. A phase is measured only up to the pulse whose DISCHARGE has
* started, which PD shows. Note that > and < redirect output in these lines, hence gt and lt.
let count = length(time)
let upper = count - 1
let lower = count - 2
let level = v(cath) gt 0.6
let later = level[1,$&upper]
let earlier = level[0,$&lower]
let cathodic = mean(later gt earlier) * upper
let cathodic_ends = mean(later lt earlier) * upper
let level = v(anod) gt 0.6
let later = level[1,$&upper]
let earlier = level[0,$&lower]
let anodic = mean(later gt earlier) * upper
let anodic_ends = mean(later lt earlier) * upper
let complete = min(min(cathodic, cathodic_ends), min(anodic, anodic_ends))
if v(pd)[$&upper] lt 0.6
  let complete = min(complete, anodic_ends - 1)
end
let complete = min(complete, pulses)

let failed = 0
let phases = 0
if abs(cathodic - pulses) gt 0.5 or abs(anodic - pulses) gt 0.5
  echo "failed: the model sees $&cathodic cathodic and $&anodic anodic phases, $&pulses expected"
  let failed = failed + 1
end

let k = 1
while k le complete
  meas tran t_on when v(cath)=0.6 rise=$&k
  meas tran t_off when v(cath)=0.6 fall=$&k
  meas tran t_next when v(anod)=0.6 rise=$&k
  meas tran q integ i(vie) from=$&t_on to=$&t_next
  let t_mid = (t_on + t_off) / 2
  meas tran code find code_sum at=$&t_mid
  meas tran high find v(rng) at=$&t_mid
  let width = t_off - t_on
  if high gt 0.6
    let units = floor(code + 0.5) * unit_hi
    let expected = -units * (width - lost_hi + tail_hi)
  else
    let units = floor(code + 0.5) * unit_lo
    let expected = -units * (width - lost_lo + tail_lo)
  end
  let limit = relative * abs(expected) + pad
  echo "charge of pulse $&k, cathodic: $&q C, $&expected C expected, code $&code, RANGE at $&high V, width $&width s"
  if held[k - 1] and abs(q - expected) gt limit
    echo "failed: pulse $&k, cathodic charge $&q C, $&expected C expected within $&limit C"
    let failed = failed + 1
  end
  let phases = phases + 1

  meas tran t_on when v(anod)=0.6 rise=$&k
  meas tran t_off when v(anod)=0.6 fall=$&k
  meas tran t_next when v(pd)=0.6 rise=1 td=$&t_off
  meas tran q integ i(vie) from=$&t_on to=$&t_next
  let t_mid = (t_on + t_off) / 2
  meas tran code find code_sum at=$&t_mid
  meas tran high find v(rng) at=$&t_mid
  let width = t_off - t_on
  if high gt 0.6
    let units = floor(code + 0.5) * unit_hi * gain_hi
    let expected = units * (width - lost_hi + tail_hi)
  else
    let units = floor(code + 0.5) * unit_lo * gain_lo
    let expected = units * (width - lost_lo + tail_lo)
  end
  let limit = relative * abs(expected) + pad
  echo "charge of pulse $&k, anodic: $&q C, $&expected C expected, code $&code, RANGE at $&high V, width $&width s"
  if held[k - 1] and abs(q - expected) gt limit
    echo "failed: pulse $&k, anodic charge $&q C, $&expected C expected within $&limit C"
    let failed = failed + 1
  end
  let phases = phases + 1
  let k = k + 1
end
echo "charge: $&phases phases, $&failed failed"
.endc
.end
