Camtide core alone, DAC transfer at codes 0 to 10 in high and low range
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/core.spice
.include ../ip/idac.spice
.include ../ip/sink.spice
.include ../ip/hbridge.spice
.include ../ip/cgm_ref.spice
.param vdd=3.3

* ELECTRODE VOLTAGE
* The low electrode is held where it sits in the middle of a full-scale cathodic phase: 1.6 V
* in high range (1.63 V at tt and 1.62 V at ss_cold in pulse_hi), and 0.2 V below VDD in low
* range, where the tissue drops only 0.15 V.
.param e1_hi=1.6 drop_lo=0.2
.csparam vdd={vdd}
.csparam e1_lo={vdd-drop_lo}

* SUPPLIES AND CONTROLS
* One operating point a code. A stepped transient of 5 us a code stopped with "timestep too
* small" at PDH, each time on a different code edge, in five of eleven runs (20 or 100 ns edges,
* 0.1 or 0.05 us steps). Every operating point converged by gmin stepping, and the runs that
* finished agree with them to six digits above code 0. The commands are VDD-level through
* 1 kOhm, with the core awake and the cathodic diagonal and segment 0 closed.
vvdd vdd 0 {vdd}
vvdac vdac 0 {vdd}
vpdh pdhs 0 0
vlowc lowcs 0 {vdd}
vhighc highcs 0 {vdd}
vlowa lowas 0 0
vhigha highas 0 0
vseg0 seg0s 0 {vdd}
vseghi seghis 0 {vdd}
rpdh pdhs pdh 1k
rlowc lowcs lowc 1k
rhighc highcs highc 1k
rlowa lowas lowa 1k
rhigha highas higha 1k
rseg0 seg0s seg0 1k
rseg1 seghis seg1 1k
rseg2 seghis seg2 1k
rseg3 seghis seg3 1k

* THERMOMETER BITS
vth0 th0s 0 0
vth1 th1s 0 0
vth2 th2s 0 0
vth3 th3s 0 0
vth4 th4s 0 0
vth5 th5s 0 0
vth6 th6s 0 0
vth7 th7s 0 0
vth8 th8s 0 0
vth9 th9s 0 0
rth0 th0s th0 1k
rth1 th1s th1 1k
rth2 th2s th2 1k
rth3 th3s th3 1k
rth4 th4s th4 1k
rth5 th5s th5 1k
rth6 th6s th6 1k
rth7 th7s th7 1k
rth8 th8s th8 1k
rth9 th9s th9 1k

* BIAS
* A copy of the reference. Its start-up branch leaves no operating point at zero current.
xref vdd 0 pdh pbias nbias cgm_ref

* CORE
xcore vdac vdd 0 pbias nbias pdh th0 th1 th2 th3 th4 th5 th6 th7 th8 th9
+ seg0 seg1 seg2 seg3 lowc highc lowa higha e1 e2 core

* ELECTRODE
vel e1s 0 {e1_hi}
vie e1s e1 0

.control
set num_threads=1

* CODE TABLE
* A failed operating point does not stop the loop, and ngspice may fall back on a transient
* operating point, so the post script reads run.log for either.
echo "range code ie_a idac_a" > dac_codes.txt
let lowrange = 0
repeat 2
  if lowrange = 1
    set label = lo
    alter vseghi dc = 0
    alter vel dc = $&e1_lo
  else
    set label = hi
  end
  let bit = 0
  repeat 10
    alter vth$&bit dc = 0
    let bit = bit + 1
  end
  let code = 0
  repeat 11
    if code > 0
      let bit = code - 1
      alter vth$&bit dc = $&vdd
    end
    op
    let ie = i(vie)
    let idac = -i(vvdac)
    echo "$label $&code $&ie $&idac" >> dac_codes.txt
    let code = code + 1
  end
  let lowrange = lowrange + 1
end
rusage all
.endc
.end
