.subckt core VDAC VDD VSS PBIAS NBIAS PDH TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9
+ SEG0 SEG1 SEG2 SEG3 LOWC HIGHC LOWA HIGHA E1 E2
* DAC, sink and bridge, drawn together as one common-centroid cell
xdac VDAC VDD VSS PBIAS PDH TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 IOUT idac
xsink VDD VSS PBIAS PDH IOUT SNK SEG0 SEG1 SEG2 SEG3 sink
xbridge VDD VSS PBIAS NBIAS PDH LOWC HIGHC LOWA HIGHA E1 E2 SNK hbridge
.ends core
