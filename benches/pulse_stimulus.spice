* PULSE STIMULUS
* Supplies, the sequencer RTL through d_cosim, kit buffers on VDDL and the electrode, shared by the
* transistor pulse and the model's pulse.

* SUPPLIES
* Every supply ramps up together over 2 us, so the run starts from a defined power-up
* rather than from an operating point of the shifter and onset latches.
vvdd vdd 0 pwl(0 0 2u {vdd})
vvdac vdac 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vlogic vddlbs 0 pwl(0 0 2u {vddl})
rlogic vddlbs vddlb 2
clogic vddlb 0 20p

* SEQUENCER
.model seqmod d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim.vvp"]
.model tologic adc_bridge in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=1n fall_delay=1n
.model toanalog dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n input_load=1f
vrst rstv 0 pwl(0 0 9.5u 0 9.51u {vddl})
ven env 0 {vddl}
vrange rangev 0 {range_bit*vddl}
vamp3 amp3v 0 {amp3*vddl}
vamp2 amp2v 0 {amp2*vddl}
vamp1 amp1v 0 {amp1*vddl}
vamp0 amp0v 0 {amp0*vddl}
acfg [rstv env rangev amp3v amp2v amp1v amp0v] [rst_n en range_sel a3 a2 a1 a0] tologic
aseq [rst_n en range_sel a3 a2 a1 a0]
+ [pd_d cath_d anod_d dis_d rng_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d cfg_err] seqmod
aout [pd_d cath_d anod_d dis_d rng_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [pd_a cath_a anod_a dis_a rng_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] toanalog

* LOGIC BUFFERS
xbpd pd pd_a vddlb 0 sg13g2_buf_1
xbcath cath cath_a vddlb 0 sg13g2_buf_1
xbanod anod anod_a vddlb 0 sg13g2_buf_1
xbdis dis dis_a vddlb 0 sg13g2_buf_1
xbrng rng rng_a vddlb 0 sg13g2_buf_1
xbt0 t0 t0_a vddlb 0 sg13g2_buf_1
xbt1 t1 t1_a vddlb 0 sg13g2_buf_1
xbt2 t2 t2_a vddlb 0 sg13g2_buf_1
xbt3 t3 t3_a vddlb 0 sg13g2_buf_1
xbt4 t4 t4_a vddlb 0 sg13g2_buf_1
xbt5 t5 t5_a vddlb 0 sg13g2_buf_1
xbt6 t6 t6_a vddlb 0 sg13g2_buf_1
xbt7 t7 t7_a vddlb 0 sg13g2_buf_1
xbt8 t8 t8_a vddlb 0 sg13g2_buf_1
xbt9 t9 t9_a vddlb 0 sg13g2_buf_1

* ELECTRODE
* 1 kOhm tissue in series with the 0.5 uF double layer, which 25 kOhm shunts, and 5 pF of pad on each side.
cpad1 e1 0 5p
cpad2 e2 0 5p
vie e1 tissue 0
rtissue tissue dl 1k
cdl dl e2 0.5u
rshunt dl e2 25k

* STEP GUARD AT EVERY COMMAND EDGE
* Each command ramps through its bridge over 5 ns, and the kit buffer behind it switches within
* tens of picoseconds in the middle of the ramp. A time step of a nanosecond or two that spans
* that switching makes a Newton attempt of the kit's MOS model, which has no voltage limiting,
* run off to NaN, and ngspice retries every smaller step from that iterate until it stops
* (design notes, Mismatch samples that stop). Any change of any sequencer output therefore
* starts a pulse down a chain of 0.25 ns delays, and the bridge of each stage puts a breakpoint
* every 0.25 ns through the next 6 ns. The bridges drive only their own resistors.
.model guardlate d_buffer rise_delay=0.25n fall_delay=0.25n input_load=1f
.model guardedge d_xor rise_delay=1p fall_delay=1p input_load=1f
.model guardany d_or rise_delay=1p fall_delay=1p input_load=1f
.model guardstep d_buffer rise_delay=0.25n fall_delay=0.25n input_load=1f
.model guardmark dac_bridge out_low=0 out_high=1m t_rise=0.25n t_fall=0.25n input_load=1f
alate0 pd_d pd_late guardlate
alate1 cath_d cath_late guardlate
alate2 anod_d anod_late guardlate
alate3 dis_d dis_late guardlate
alate4 rng_d rng_late guardlate
alate5 t9_d t9_late guardlate
alate6 t8_d t8_late guardlate
alate7 t7_d t7_late guardlate
alate8 t6_d t6_late guardlate
alate9 t5_d t5_late guardlate
alate10 t4_d t4_late guardlate
alate11 t3_d t3_late guardlate
alate12 t2_d t2_late guardlate
alate13 t1_d t1_late guardlate
alate14 t0_d t0_late guardlate
aedge0 [pd_d pd_late] pd_edge guardedge
aedge1 [cath_d cath_late] cath_edge guardedge
aedge2 [anod_d anod_late] anod_edge guardedge
aedge3 [dis_d dis_late] dis_edge guardedge
aedge4 [rng_d rng_late] rng_edge guardedge
aedge5 [t9_d t9_late] t9_edge guardedge
aedge6 [t8_d t8_late] t8_edge guardedge
aedge7 [t7_d t7_late] t7_edge guardedge
aedge8 [t6_d t6_late] t6_edge guardedge
aedge9 [t5_d t5_late] t5_edge guardedge
aedge10 [t4_d t4_late] t4_edge guardedge
aedge11 [t3_d t3_late] t3_edge guardedge
aedge12 [t2_d t2_late] t2_edge guardedge
aedge13 [t1_d t1_late] t1_edge guardedge
aedge14 [t0_d t0_late] t0_edge guardedge
aany [pd_edge cath_edge anod_edge dis_edge rng_edge t9_edge t8_edge t7_edge t6_edge t5_edge t4_edge
+ t3_edge t2_edge t1_edge t0_edge] guard0 guardany
astep0 guard0 guard1 guardstep
astep1 guard1 guard2 guardstep
astep2 guard2 guard3 guardstep
astep3 guard3 guard4 guardstep
astep4 guard4 guard5 guardstep
astep5 guard5 guard6 guardstep
astep6 guard6 guard7 guardstep
astep7 guard7 guard8 guardstep
astep8 guard8 guard9 guardstep
astep9 guard9 guard10 guardstep
astep10 guard10 guard11 guardstep
astep11 guard11 guard12 guardstep
astep12 guard12 guard13 guardstep
astep13 guard13 guard14 guardstep
astep14 guard14 guard15 guardstep
astep15 guard15 guard16 guardstep
astep16 guard16 guard17 guardstep
astep17 guard17 guard18 guardstep
astep18 guard18 guard19 guardstep
astep19 guard19 guard20 guardstep
astep20 guard20 guard21 guardstep
astep21 guard21 guard22 guardstep
astep22 guard22 guard23 guardstep
astep23 guard23 guard24 guardstep
amark [guard1 guard2 guard3 guard4 guard5 guard6 guard7 guard8 guard9 guard10 guard11 guard12 guard13 guard14 guard15 guard16 guard17 guard18 guard19 guard20 guard21 guard22 guard23 guard24]
+ [mark1 mark2 mark3 mark4 mark5 mark6 mark7 mark8 mark9 mark10 mark11 mark12 mark13 mark14 mark15 mark16 mark17 mark18 mark19 mark20 mark21 mark22 mark23 mark24] guardmark
rmark1 mark1 0 1meg
rmark2 mark2 0 1meg
rmark3 mark3 0 1meg
rmark4 mark4 0 1meg
rmark5 mark5 0 1meg
rmark6 mark6 0 1meg
rmark7 mark7 0 1meg
rmark8 mark8 0 1meg
rmark9 mark9 0 1meg
rmark10 mark10 0 1meg
rmark11 mark11 0 1meg
rmark12 mark12 0 1meg
rmark13 mark13 0 1meg
rmark14 mark14 0 1meg
rmark15 mark15 0 1meg
rmark16 mark16 0 1meg
rmark17 mark17 0 1meg
rmark18 mark18 0 1meg
rmark19 mark19 0 1meg
rmark20 mark20 0 1meg
rmark21 mark21 0 1meg
rmark22 mark22 0 1meg
rmark23 mark23 0 1meg
rmark24 mark24 0 1meg
