* Test input written for tests/test_reduce_extracted.py: a finger whose width is unreadable.
.subckt cell A G VSS
X0 A G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=ten l=1u
.ends
