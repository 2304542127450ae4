Camtide pulse, high range, code swept
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/core.spice
.include ../ip/camtide.spice
.param vdd=3.3 vddl=1.2

* CODE
* The sweep sets code, 1 to 10, and the sequencer takes its binary digits.
.param code=10
.param range_bit=1 amp3={floor(code/8)} amp2={floor(code/4)-2*floor(code/8)}
+ amp1={floor(code/2)-2*floor(code/4)} amp0={code-2*floor(code/2)}

.control
set tstep = 0.2u
set tstop = 310u
.endc
.include pulse.spice
.end
