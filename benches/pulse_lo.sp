Camtide pulse, low range, full scale
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/core.spice
.include ../ip/camtide.spice
.param vdd=3.3 vddl=1.2
.param range_bit=0 amp3=1 amp2=0 amp1=1 amp0=0
.control
set tstep = 0.2u
set tstop = 310u
.endc
.include pulse.spice
.end
