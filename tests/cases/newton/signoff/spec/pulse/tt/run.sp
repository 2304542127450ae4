* run at tt
.include cells.spice
vdd vdd 0 1.2
x1 in out vdd 0 pair
x2 in out2 vdd 0 inv
* xghost in out vdd 0 pair
.control
tran 1n 10n
rusage all
.endc
.end
