Design notes
============

Each entry is a failure met while designing Camtide, with its cause and the fix. Figures
name the run that showed them. All runs so far are schematic runs.

Reference stuck near zero after a slow power-down release
---------------------------------------------------------

Bench startup at tt: after PDH was pulsed and released with 5 us edges, the reference unit
carried 1.1 nA instead of 5 uA. The start-up sense node of ``cgm_ref`` was pulled down by a
device gated by KICK, so it latched high as soon as the kick ended, whatever the loop current
was. A slow release ended the kick before the loop had left its near-zero state. The sense
pull-down is now a long NMOS gated by VDD (about 2 uA, half the loop's unit current), so the
kick stays on until the loop really carries current. The reference now starts at every corner
(4.09 to 6.34 uA from ss_cold to ff_hot, bench startup, schematic). The old wiring is kept as
the planted fault ``startup_sense_latch``.

Whole-circuit operating point did not converge
----------------------------------------------

The first pulse_hi run stopped in its operating point with every node at NaN. The level
shifters and the onset latches have several DC solutions and the homotopy found none. The
whole-circuit benches now ramp every supply from 0 V over 2 us, so the run starts from a
trivial operating point and the latches settle as they would at power-up. The sequencer's reset
is released at 24.5 us.

Time step too small on the logic rail at the wake edge
------------------------------------------------------

pulse_hi stopped at the wake edge with "timestep too small" at the bench's logic rail, where
PD and the ten thermometer bits switch fifteen kit buffers at once from an ideal source. The
bench rail now has 2 Ohm of source resistance and 20 pF of decoupling, and the bridges from the
sequencer have 5 ns edges.

Co-simulation time reversal
---------------------------

The Icarus shim of d_cosim cannot step back. When ngspice rejects a time step after the
co-simulated sequencer has already advanced to the step's end, the shim prints "time
reversal", which voids the run. With a 1 ps precision a backup of 0.46 ns near a clock edge was
enough (pulse_hi at tt). With a 1 ns unit, the full sign-off run still met it in 2 of 47 pulse
runs, at the first clock edges during the supply ramp, with backups of 1 to 2 ns. Gating the
clock off until power-up had settled removed those, but then ngspice took long steps through the
quiet power-up and stopped with "timestep too small" in 16 of the 32 mismatch runs of the next
full run. The clock now runs from the start, because its events keep the steps short, and the
wrapper uses a 10 ns unit and precision. The sequencer's outputs change only on clock edges,
500 ns apart, so the coarser unit loses nothing.

Shoot-through when the discharge switches close
-----------------------------------------------

pulse_hi at tt showed 31.6 mA of peak VDD current when DISCHARGE began. At the end of each
phase the segments opened first, so nothing held the low electrode, and both electrodes
floated up to VDD. The high-side turn-off then pushed them about 0.2 V above VDD through the
Miller capacitors. The discharge switches pulled both electrodes from 3.5 V to 0 V in about a
nanosecond, and the Miller capacitors pulled the bridge PMOS gates down with them, which turned
the PMOS switches on into the discharge switches.

Two changes fix it. SEG0 now follows the low-side output of ``onset``, so the first unit keeps
sinking until the low switch opens, and the electrodes come down through the tissue to about
1.2 V during the turn-off. The discharge gate now rises over about 0.5 us, so the electrodes
fall slowly. The peak fell to 4.6 mA with the first change alone (pulse_hi at tt, schematic).

CPU time of a pulse
-------------------

With ngspice's default maximum step, a 270 us pulse took over 6 minutes of CPU. Most time
points fall on the onsets and turn-offs, where the onset chain, the shifters and the bridge
switch, and the whole circuit costs about 28 ms of CPU for each time point. The maximum step is
now 0.2 us, which leaves the flat parts of each phase at 50 points in 10 us, and one pulse takes
about 3.5 minutes on one thread.

Open observations
-----------------

These were seen in the schematic runs and are not fixed yet. No row of the specification
reads them.

- The high electrode is pushed about 0.25 V above VDD for a few hundred nanoseconds when the
  high side opens, through the Miller capacitor of its gate driver (v_high_cath_v = 3.85 V at
  ff_cold with VDD at 3.6 V, pulse_hi). This forward-biases the PMOS drain junction slightly.
  A current-starved turn-off, like the turn-on, would remove it.
- In low range the high-side ramp charges the electrode and pad capacitance through the tissue
  at about 12 uA, so the onset of a 150 uA phase overshoots by about 10% (pulse_lo at tt and
  at the fast corners). The first cathodic phase after power-up overshoots more (18% at tt,
  42% at ss_cold) because both electrodes sit at about 1.4 V after the supply ramp and the
  high electrode discharges through the tissue when the low side closes.
- The reference runs at 4.09 uA at ss_cold and 6.34 uA at ff_hot, 0.82 to 1.27 times typical
  (bench startup), about 1% wider at each end than the plan's 0.83 to 1.26. Full scale follows
  it, from 1.22 mA to 1.90 mA (pulse_hi at ss_cold and ff_hot).
- The supply current at the start of discharge peaks at 1.4 to 4.4 mA for a few nanoseconds
  (idd_peak_discharge_ma, pulse_hi), when PD rises and the onset, DAC, sink and reference all
  switch off at once.
- With VDDL held at 0.6 V, each shifter's input inverter half-drives its pull-down against a
  latch that holds 1, and VDD draws 10.6 uA at ss_cold (safety deck supply_order). No electrode
  current flows, because VDDLOK holds everything powered down.
- When VDDL drops, the long comparator NMOS of ``vddl_det`` drags its sense node several volts
  below VSS in simulation, and after a joint power-up VDDLOK settles only after 8.7 us at
  ss_cold and 14.5 us at ss_cold with VDD at 3.6 V (block testbench of ``vddl_det``).
- ``rshunt=1e12`` is set for every simulation, because the high-impedance electrodes in sleep
  and several off stacks made the gear integrator stop with "timestep too small". It adds at
  most a few pA a node.

VDDL detector sense node below VSS
----------------------------------

In the block testbench of ``vddl_det`` at tt, SENSE fell to -3.76 V within 8 ns when VDDL
stepped to 0 V in 10 ns (-3.61 V at ss_cold, -3.93 V at ff_hot, schematic). A drain junction to
the substrate should clamp near -0.7 V, so we first checked that MN1 has one. The kit's
``sg13_hv_nmos`` wrapper computes the junction areas from W when none are given (0.153 um2 for
MN1), and a run with the same areas written out gives the same drain current. The hv model
card, however, puts ``rjundo = 5000 * l/w`` Ohm in series with that junction, which is 444 kOhm
for MN1, so it carries about 0.5 uA at 1 V forward and 7 uA at 4 V.

What pulls SENSE down is the pull-up MPU (0.45 um by 500 um, about 1 pF of gate). When its gate
falls with VDDL the channel fills with holes, and the quasi-static model takes part of that
charge from the drain. Over the first 30 ns MPU drew 335 fC out of SENSE, while MN1 delivered
90 fC and the kick 248 fC (probe copy of the block at tt, schematic). The old comment on the
kick blamed MN1, which was wrong. With the non-quasi-static variant of the kit model
(``rfmode=1`` on MPU and MN1) SENSE still reached -0.49 V at tt and -0.61 V at ff_hot. Silicon
has no 444 kOhm in series with the drain junction, so it would forward-bias the junction of MN1
and inject into the substrate at every loss of VDDL.

The gate of MPU is now fed from VDDL through about 0.3 MOhm of ``rhigh``. The channel charge
then flows over about 0.3 us and the kick outruns it. In the block testbench SENSE now stays
above -257 mV at tt, -200 mV at ss_cold and -332 mV at ff_hot, and in vddl_loss above -0.22 V,
-0.14 V and -0.28 V (schematic). The thresholds moved by less than 3 mV (0.918 V rising and
0.863 V falling at tt), the loss delay fell from 92 ns to 19 ns at tt, and VDDLOK settles after
a joint power-up in 5.0 us at tt and 7.1 us at ss_cold instead of 5.8 us and 8.7 us. A PMOS
cascode under MPU, with a capacitor on its source, was tried first. It kept SENSE above -0.3 V
too, but it lengthened the settling at ss_cold to 13 us.

The same series resistance sits behind every sg13_hv junction and grows with L/W. The long
devices are MPU (5.6 MOhm), MN7 of ``cgm_ref`` (1.1 MOhm), MN1 and the gate pull-up M5 of
``discharge`` (444 kOhm), and the NCAS switches of ``sink`` and the latch PMOS of ``lvl_shift``
(80 kOhm). Only SENSE was examined for excursions below VSS.

Safety decks stopped with "timestep too small"
----------------------------------------------

The safety decks, first run by a script of their own, stopped in supply_order at tt at 0.897 ms
and in vddl_loss at ss_cold at 0.475 us. Run by ``signoff sim`` with the sign-off's options they
stopped in other places: supply_order at tt at 0.770 ms, where the Schmitt trigger of
``vddl_det`` trips during the VDDL ramp, vddl_loss at ss_cold at 11.35 us, and interlock in both
legal phases at tt. We found no single circuit fault behind these stops.

- The node that ngspice names is only the first unknown of its list that misses the
  convergence test. With the sources of the interlock deck moved behind the blocks, the
  cathodic case stopped at the command edge instead and named "xcore.xdac.pdhb".
- The stops move with tiny changes. Seven vddl_loss runs at ss_cold, with the supply ramp
  lengthened or shortened by up to 1.5%, stopped four times at the CATH edge or the first delay
  cell with a 20 ns maximum step, and never with 10 ns.
- They follow the junction series resistance of the sg13_hv model card. With the blocks as
  they were before the detector change, the same seven runs stopped three times. In a private
  copy of the model cards with ``rjunso = rjundo = 50`` Ohm instead of ``5000 * l/w``, none of
  them stopped, and the supply_order ramp ran through at tt with its old 0.1 us step. At
  500 Ohm six of seven stopped, at 5 kOhm all seven.
- The old stop at 0.475 us came during the supply ramp of an ideal logic rail. With 2 Ohm and
  20 pF on that rail, as in the pulse benches, one of six such runs stopped instead of five.

The Newton iteration therefore fails at a switching edge inside a long step, and with this
junction network ngspice does not recover by cutting the step. The model card is the kit's, so
the decks now keep the step short: 10 ns everywhere except the 1 ms VDDL ramp, which runs at
20 ns (52,869 time points, 106,947 Newton iterations and 220 s at tt), and their logic rail has
2 Ohm and 20 pF. Every case then ran through at each of its corners.

The decks also dropped their own ``rshunt`` of 1 to 3 GOhm. It loaded the VDDL detector, so
VDDLOK rose near 1.07 V on the ramp at tt instead of 0.92 V, and it drew about 0.9 uA from VDD
by itself. With
VDDL held at 0.6 V and every latch at 1, VDD drew 10.64 uA at ss_cold with ``rshunt=3e9`` and
9.73 uA with the sign-off's 1 TOhm (supply_order, schematic), against the deck's 10 uA. The
current itself is the shifter latch that holds 1 against its half-on pull-down, as noted in
the open observations above.
