* cells
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u $ wide pull-up
.ends inv
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid
+ y vdd vss inv
xs y a vss vss sg13_hv_nmos w=1u l=0.45u
.ends pair
