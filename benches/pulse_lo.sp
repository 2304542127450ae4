Camtide pulse, low range, full scale
.param range_bit=0 amp3=1 amp2=0 amp1=1 amp0=0
.control
set tstep = 0.2u
.endc
.include pulse.spice
.end
