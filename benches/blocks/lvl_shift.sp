lvl_shift block testbench, delays, static current and lowest VDDL
.include ../../ip/lvl_shift.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param vddl=1.2

* SUPPLIES AND INPUT
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
VIN IN 0 PWL(0 0 100n 0 101n {vddl} 600n {vddl} 601n 0)

* SHIFTER AND LOAD
XDUT VDD VDDL 0 IN OUT OUTB lvl_shift
CL OUT 0 50f
CLB OUTB 0 50f

.control

* DELAYS AND STATIC CURRENT
tran 0.1n 1.1u
meas tran vsup find v(VDD) at=1n
meas tran vlogic find v(VDDL) at=1n
let vin50 = 0.5 * vlogic
let vout50 = 0.5 * vsup
meas tran tin_rise when v(IN) = vin50 rise=1
meas tran tin_fall when v(IN) = vin50 fall=1
meas tran tout_rise when v(OUT) = vout50 rise=1
meas tran tout_fall when v(OUT) = vout50 fall=1
meas tran toutb_fall when v(OUTB) = vout50 fall=1
meas tran toutb_rise when v(OUTB) = vout50 rise=1
let delay_rise_ns = (tout_rise - tin_rise) * 1e9
let delay_fall_ns = (tout_fall - tin_fall) * 1e9
let delay_outb_fall_ns = (toutb_fall - tin_rise) * 1e9
let delay_outb_rise_ns = (toutb_rise - tin_fall) * 1e9
print delay_rise_ns delay_fall_ns delay_outb_fall_ns delay_outb_rise_ns

meas tran idd_high avg i(VDD) from=400n to=590n
meas tran iddl_high avg i(VDDL) from=400n to=590n
meas tran idd_low avg i(VDD) from=900n to=1.09u
meas tran iddl_low avg i(VDDL) from=900n to=1.09u
let idd_in_high_pa = -idd_high * 1e12
let iddl_in_high_pa = -iddl_high * 1e12
let idd_in_low_pa = -idd_low * 1e12
let iddl_in_low_pa = -iddl_low * 1e12
print idd_in_high_pa iddl_in_high_pa idd_in_low_pa iddl_in_low_pa

* LOWEST SWITCHING VDDL
* VDDL and the input level step down together. A level passes if OUT and OUTB
* come within 10% of VDD of their rails within 500 ns of each input edge.
set vddl_min = none
foreach level 1.20 1.15 1.10 1.05 1.00 0.96 0.92 0.88 0.84 0.80 0.78 0.76 0.74 0.72 0.70 0.68 0.66 0.64 0.62 0.60 0.58 0.56 0.54 0.52 0.50 0.48 0.46 0.44 0.42 0.40
  alter VDDL dc = $level
  alter @VIN[pwl] = [ 0 0 100n 0 101n $level 600n $level 601n 0 ]
  tran 1n 1.1u
  meas tran vsup find v(VDD) at=1n
  meas tran out_on find v(OUT) at=599n
  meas tran outb_on find v(OUTB) at=599n
  meas tran out_off find v(OUT) at=1.099u
  meas tran outb_off find v(OUTB) at=1.099u
  let hi = 0.9 * vsup
  let lo = 0.1 * vsup
  if (out_on > hi) & (outb_on < lo) & (out_off < lo) & (outb_off > hi)
    set vddl_min = $level
  else
    break
  end
end
echo vddl_min_v = $vddl_min
.endc

.end
