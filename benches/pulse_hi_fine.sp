Camtide pulse, high range, full scale, maximum time step ten times finer
.param range_bit=1 amp3=1 amp2=0 amp1=1 amp0=0
.control
set tstep = 20n
.endc
.include pulse.spice
.end
