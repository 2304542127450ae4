idac block testbench

.include ../../ip/idac.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
.param vdd=3.3

* SUPPLIES
VVDD VDD 0 {vdd}
VVDAC VDAC 0 {vdd}

* PBIAS STAND-IN
IPB PBIAS 0 5u
XMREF PBIAS PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1  $ reference unit
CwPBIAS PBIAS 0 200f  $ wire-load estimate

* SINK INPUT
* IOUT steps to 0.5 V and 1.5 V at full scale to show the output resistance.
VIOUT IOUT 0 PWL(0 1.0 5u 1.0 5.01u 0.5 7u 0.5 7.01u 1.5 9u 1.5 9.01u 1.0)

* CONTROLS
* Every unit is on when PDH falls at 1 us. The code drops to 0 at 10 us and
* then rises by one unit every 2 us from 12 us.
VPDH PDHS 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
RPDH PDHS PDH 500
VTH0 THS0 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 12u 0 12.002u {vdd})
RTH0 THS0 TH0 500
VTH1 THS1 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 14u 0 14.002u {vdd})
RTH1 THS1 TH1 500
VTH2 THS2 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 16u 0 16.002u {vdd})
RTH2 THS2 TH2 500
VTH3 THS3 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 18u 0 18.002u {vdd})
RTH3 THS3 TH3 500
VTH4 THS4 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 20u 0 20.002u {vdd})
RTH4 THS4 TH4 500
VTH5 THS5 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 22u 0 22.002u {vdd})
RTH5 THS5 TH5 500
VTH6 THS6 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 24u 0 24.002u {vdd})
RTH6 THS6 TH6 500
VTH7 THS7 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 26u 0 26.002u {vdd})
RTH7 THS7 TH7 500
VTH8 THS8 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 28u 0 28.002u {vdd})
RTH8 THS8 TH8 500
VTH9 THS9 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd})
RTH9 THS9 TH9 500

XDAC VDAC VDD 0 PBIAS PDH TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 IOUT idac

.control
tran 2n 32u
let iout = viout#branch
let ivdac = -vvdac#branch

* TRANSFER
meas tran i_code0 avg iout from=11.7u to=11.9u
meas tran i_code1 avg iout from=13.7u to=13.9u
meas tran i_code2 avg iout from=15.7u to=15.9u
meas tran i_code3 avg iout from=17.7u to=17.9u
meas tran i_code4 avg iout from=19.7u to=19.9u
meas tran i_code5 avg iout from=21.7u to=21.9u
meas tran i_code6 avg iout from=23.7u to=23.9u
meas tran i_code7 avg iout from=25.7u to=25.9u
meas tran i_code8 avg iout from=27.7u to=27.9u
meas tran i_code9 avg iout from=29.7u to=29.9u
meas tran i_code10 avg iout from=31.7u to=31.9u
meas tran ivdac_code0 avg ivdac from=11.7u to=11.9u
meas tran ivdac_code1 avg ivdac from=13.7u to=13.9u
meas tran ivdac_code2 avg ivdac from=15.7u to=15.9u
meas tran ivdac_code3 avg ivdac from=17.7u to=17.9u
meas tran ivdac_code4 avg ivdac from=19.7u to=19.9u
meas tran ivdac_code5 avg ivdac from=21.7u to=21.9u
meas tran ivdac_code6 avg ivdac from=23.7u to=23.9u
meas tran ivdac_code7 avg ivdac from=25.7u to=25.9u
meas tran ivdac_code8 avg ivdac from=27.7u to=27.9u
meas tran ivdac_code9 avg ivdac from=29.7u to=29.9u
meas tran ivdac_code10 avg ivdac from=31.7u to=31.9u
let lsb = (i_code10 - i_code0) / 10
let codes = vector(11)
let icode = vector(11)
let icode[0] = i_code0
let icode[1] = i_code1
let icode[2] = i_code2
let icode[3] = i_code3
let icode[4] = i_code4
let icode[5] = i_code5
let icode[6] = i_code6
let icode[7] = i_code7
let icode[8] = i_code8
let icode[9] = i_code9
let icode[10] = i_code10
let inl = (icode - i_code0 - codes * lsb) / lsb
let inl_max_lsb = vecmax(abs(inl))
let dnl = vector(10)
let dnl[0] = (icode[1] - icode[0]) / lsb - 1
let dnl[1] = (icode[2] - icode[1]) / lsb - 1
let dnl[2] = (icode[3] - icode[2]) / lsb - 1
let dnl[3] = (icode[4] - icode[3]) / lsb - 1
let dnl[4] = (icode[5] - icode[4]) / lsb - 1
let dnl[5] = (icode[6] - icode[5]) / lsb - 1
let dnl[6] = (icode[7] - icode[6]) / lsb - 1
let dnl[7] = (icode[8] - icode[7]) / lsb - 1
let dnl[8] = (icode[9] - icode[8]) / lsb - 1
let dnl[9] = (icode[10] - icode[9]) / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let vdac_minus_iout_code10 = ivdac_code10 - i_code10
let vdac_minus_iout_code0 = ivdac_code0 - i_code0
let inl_code0 = inl[0]
let inl_code1 = inl[1]
let inl_code2 = inl[2]
let inl_code3 = inl[3]
let inl_code4 = inl[4]
let inl_code5 = inl[5]
let inl_code6 = inl[6]
let inl_code7 = inl[7]
let inl_code8 = inl[8]
let inl_code9 = inl[9]
let inl_code10 = inl[10]
print inl_code0 inl_code1 inl_code2 inl_code3 inl_code4 inl_code5 inl_code6 inl_code7 inl_code8 inl_code9 inl_code10
print lsb inl_max_lsb dnl_max_lsb
print ivdac_code10 vdac_minus_iout_code10 vdac_minus_iout_code0

* OUTPUT RESISTANCE
meas tran i_out_1v0 avg iout from=4.7u to=4.9u
meas tran i_out_0v5 avg iout from=6.7u to=6.9u
meas tran i_out_1v5 avg iout from=8.7u to=8.9u
let rout_mohm = 1 / (i_out_0v5 - i_out_1v5) / 1e6
print i_out_0v5 i_out_1v0 i_out_1v5 rout_mohm

* SETTLING
* Settling is the last time the current lies outside 1% of its final value.
let band = 0.01 * i_out_1v0
let late = (abs(iout - i_out_1v0) gt band) * (time gt 1.002u) * (time lt 4.9u)
let settle_pdh_us = (vecmax(late * time) - 1.002u) / 1u
let band = 0.01 * i_code5
let late = (abs(iout - i_code5) gt band) * (time gt 20.002u) * (time lt 21.9u)
let settle_unit_us = (vecmax(late * time) - 20.002u) / 1u
meas tran peak_unit max iout from=20u to=21.9u
let overshoot_unit_pct = 100 * (peak_unit - i_code5) / (i_code5 - i_code4)
print settle_pdh_us settle_unit_us overshoot_unit_pct
.endc

.end
