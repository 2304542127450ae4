* model train
vdd vdd 0 3.3
ndut vdd e1 e2 camtide_fit
xd1 e1 dis 0 0 sg13_hv_nmos w=10u l=0.45u
xd2 e2 dis 0 0 sg13_hv_nmos w=10u l=0.45u
.control
tran 1u 1m
rusage all
.endc
.end
