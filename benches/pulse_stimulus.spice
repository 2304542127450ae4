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

* STEP GUARD AT THE RESET RELEASE
* When the sequencer leaves reset, its commands ramp through the bridges over 5 ns and the kit
* buffers switch within tens of picoseconds in the middle of the ramp. A time step of a few
* nanoseconds that spans that switching makes a Newton attempt of the kit's MOS model, which has
* no voltage limiting, end in NaN, and ngspice retries from it until it stops (design notes,
* Mismatch samples that stop). The corners of this source, every 0.25 ns from 9.510 to
* 9.520 us, are breakpoints that hold the steps short there; it drives only its own resistor.
vguard guard 0 pwl(0 0
+ 9.51000u 0m 9.51025u 1m 9.51050u 0m 9.51075u 1m 9.51100u 0m 9.51125u 1m 9.51150u 0m
+ 9.51175u 1m 9.51200u 0m 9.51225u 1m 9.51250u 0m 9.51275u 1m 9.51300u 0m 9.51325u 1m
+ 9.51350u 0m 9.51375u 1m 9.51400u 0m 9.51425u 1m 9.51450u 0m 9.51475u 1m 9.51500u 0m
+ 9.51525u 1m 9.51550u 0m 9.51575u 1m 9.51600u 0m 9.51625u 1m 9.51650u 0m 9.51675u 1m
+ 9.51700u 0m 9.51725u 1m 9.51750u 0m 9.51775u 1m 9.51800u 0m 9.51825u 1m 9.51850u 0m
+ 9.51875u 1m 9.51900u 0m 9.51925u 1m 9.51950u 0m 9.51975u 1m 9.52000u 0m)
rguard guard 0 1meg
