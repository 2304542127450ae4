* loop at tt
vdd vdd 0 1.2
xn y a 0 0 sg13_hv_nmos w=1u l=0.45u
xp y a vdd vdd sg13_hv_pmos w=1u l=0.45u
.control
foreach code 0 1
  reset
  tran 1n 10n
  rusage totiter
  destroy all
end
.endc
.end
