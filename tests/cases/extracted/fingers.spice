* Test input written for tests/test_reduce_extracted.py: three fingers of one device, two of them
* with drain and source swapped and the outer ones with larger areas, a shorted dummy, a device of
* its own, a capacitor and a MIM capacitor.
.subckt cell A B G VDD VSS
X0 A G n1 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X1 n1 G A VSS sg13_hv_nmos ad=1.0p pd=5u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 A G n1 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=99p ps=1m w=10u l=1u pre_layout=0
X4 B G n1 VDD sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.45u pre_layout=0
X5 n1 G A VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.7u pre_layout=0
X6 A B cap_cmim l=10u w=10u
C0 A VSS 1.5f
C1 n1 VSS 0.25f
.ends
