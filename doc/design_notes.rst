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

Low-range overshoot from the high-side ramp
-------------------------------------------

pulse_lo overshot by 10.3% in its anodic phase at tt and by 9.7% at ss_cold. In low range the
first sink unit is the whole phase current, so the sink is already at its final current while
the high side ramps. The low electrode then follows the high electrode's ramp (1.35 V/us at
tt), and the capacitance on the low side (pad, wires, the Miller capacitor of its own high-side
driver, bridge and sink drains, about 11 pF from the waveform) draws C dV/dt through the tissue
on top of the sink current. The tissue carried 165 uA against 150 uA for the 2 us of the ramp.
In high range the ramp runs with one unit of ten, so the same 15 uA stays below the final
current.

The core's NBIAS port feeds only the two ramp units of ``hbridge``. ``onset`` now makes a ramp
bias of its own, NRAMP, for that port: one reference PMOS unit from PBIAS into one NMOS diode
unit, with three more diode units switched in while RNGH is low. The ramp current stays at 5 uA
in high range and drops to 1.25 uA in low range, where the ramp runs at 0.35 V/us and lasts
about 10 us. NBIAS still biases the turn-off chain of ``onset``, and the core keeps its ports and
devices. The new branch adds 5 uA to the overhead (180.1 uA at tt, pulse_hi).

The slower ramp delays the low-range current. It settles 14.8 us after PD falls (wakeup_us of
pulse_lo at tt, 6.6 us before) and each phase carries 1.8% less charge (14.61 nC against
14.89 nC at tt), alike in both phases. No row reads the low-range wake-up or charge.

First phase after power-up
--------------------------

The first phase after power-up overshot by 17.8% at tt and 41.6% at ss_cold (pulse_lo,
cathodic phase). During the supply ramp the high-side gate drivers pull GPA and GPB up with
VDD, and the Miller capacitors carry both floating electrodes up to 1.40 V at tt (1.34 V at
ss_cold), where they stay in SLEEP. SNK and the sink's output drains sit at VSS. When MNA
closes, E1 shares its charge with SNK and drops by 0.18 V within about a nanosecond while E2
stays, so the tissue carries a spike of 176 uA (174 uA at ss_cold, against a phase of 123 uA).
The spike hardly depends on the set current, because it is that step across the 1 kOhm, so it
only shows in low range.

The sequencer now discharges the electrodes before every pulse, in a new state PREDISCHARGE
between SLEEP and WAKE. PREDISCHARGE asserts PD and DIS, the same outputs as DISCHARGE, so the
interlock and DISEN see nothing new. Both electrodes reach VSS within about 1 us of DIS rising
(tt). DIS and PD fall together on the way into WAKE, the discharge switches open, and the
falling discharge gate leaves both electrodes at -9 mV, where the onset finds them with SNK.
The electrodes stay at high impedance in SLEEP.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles (bench)
     - PD
     - CATH
     - ANOD
     - DIS
   * - SLEEP
     - to the end of the period
     - 1
     - 0
     - 0
     - 0
   * - PREDISCHARGE
     - 3
     - 1
     - 0
     - 0
     - 1
   * - WAKE
     - 3
     - 0
     - 0
     - 0
     - 0
   * - CATHODIC, INTERPHASE, ANODIC, SETTLE
     - 100, 20, 100, 2
     - 0
     - as before
     - as before
     - 0
   * - DISCHARGE
     - 2500
     - 1
     - 0
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Input
     - Width
     - Rule
   * - ``predischarge_cycles``
     - 4 bits
     - not zero, and counted with the other lengths against ``period_cycles``; taken into the
       state counter when a pulse starts

AMP, RANGE and the lengths are latched when a pulse starts, which is now the entry to
PREDISCHARGE, 3 us before WAKE. The thermometer outputs still rise with PD falling. Reset still
enters SLEEP with PD asserted and every other output low. The pulse benches see every edge 3 us
later than before (PD falls at 12.5 us, CATH rises at 15.5 us and DIS at 237.5 us), and the
discharge probe 30 us after DIS stays inside the 270 us run.

We discharge before every pulse rather than only after reset, because nothing holds the
electrodes in SLEEP. There they are left to the recording front end's input network and to
junction leakage, and whatever voltage the low electrode brings into an onset is shared with
SNK in the same way. At ff_hot the floating electrodes rise by 0.33 mV in 6.4 us of SLEEP
(pulse_lo at ff_hot, 3 to 9.4 us after power-up, schematic). At that rate, 2.4 ms of SLEEP in
the default period would start a pulse about 0.1 V above VSS and give a spike of about 13 uA,
7% of the low-range full scale there. This is an extrapolation, because no run covers more than
one pulse. One sequence for every pulse also keeps the sequencer free of a first-pulse flag.

The onset now holds at every corner. The figures below come from
``signoff sim signoff/camtide.toml pulse_lo --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` and the same for pulse_hi at tt, ss_cold and ff_hot, on the schematic. The
figures before the change come from the same commands on the previous design.

.. list-table::
   :header-rows: 1

   * - Corner
     - pulse_lo overshoot, cathodic and anodic, before
     - pulse_lo overshoot, cathodic and anodic
     - pulse_lo full-scale error
     - pulse_hi overshoot
     - pulse_hi wake-up
   * - tt
     - 17.81%, 10.27%
     - 2.47%, 2.47%
     - +0.48%
     - 0.85 to 0.87%
     - 6.39 us
   * - ss_cold
     - 41.57%, 9.71%
     - 2.31%, 2.31%
     - +0.42%
     - 0.83 to 0.84%
     - 7.21 us
   * - ss_hot
     - 18.38%, 9.67%
     - 2.31%, 2.31%
     - +0.33%
     - not run
     - not run
   * - ff_cold
     - 10.95%, 10.95%
     - 2.66%, 2.66%
     - +0.66%
     - not run
     - not run
   * - ff_hot
     - 10.91%, 10.91%
     - 2.64%, 2.64%
     - +0.52%
     - 0.75 to 0.90%
     - 5.62 us

The other rows of both benches still hold there. The high-range full-scale error at 3.0 V is
+0.02 to +0.32% (tt, ss_cold and ff_hot), the overhead is 180.1 uA at tt, and the high-range
mismatch is -0.10% (mean and 3 sigma of 16 samples at tt, ``--samples 16``). The low-range
mismatch run is the subject of the next entry.

A pulse_lo run at tt costs more with the new sequence and the slower ramp: 9,868 time points
(2,454 rejected) and 30,580 Newton iterations, against 9,253 (2,253 rejected) and 28,383
before (``rusage all`` after the transient of the bench deck).

Co-simulation stop in a mismatch sample
---------------------------------------

With the new sequence, sample 12 of the pulse_lo mismatch run at tt stopped at 15.509 us with
"timestep too small" at the logic rail (vddlb), just after the clock edge that raises CATH. Its
accepted steps run at the full 0.2 us up to that edge, the one across it ends 6.1 ns after the
edge, and ngspice then cuts the step to 2.5e-19 s while the circuit is quiet and no output of
the sequencer has moved. The other 15 samples gave a mismatch of -0.13% mean and 0.11% sigma.
The same deck ran to its end (mismatch -0.067%, overshoot 2.47%) when the 1 MHz clock was made
inside the co-simulation wrapper instead of by the XSPICE oscillator, which was tried on a copy
of the deck. The bench keeps its XSPICE clock in this change, so row mismatch_lo stands in
signoff/pending with this reason.

Safety decks stop after the ramp bias was added
-----------------------------------------------

With NRAMP in place, two safety decks stopped with "timestep too small" at tt, where they had
run to their end before. The interlock run of the eight VDDLOK-high codes stopped at 6.56 us in
code 5 (ANOD and VDDLOK), at the segment steps of the anodic onset, with the trouble at PDH.
The ANOD to DISCHARGE run stopped at 20.59 us in its SETTLE case, during the anodic turn-off,
with the trouble at the PD buffer's internal node. Neither stop is near a node of the new
branch, and NRAMP moves by less than 1 mV at the high-side edge (pulse_lo at tt). The stops
follow the integrator's step history rather than the circuit. With the NRAMP wire load at
140 fF instead of 150 fF, on copies of the decks, the interlock case ran to its end and the
ANOD to DISCHARGE run stopped elsewhere, at 10.0 us in the PD shifter.

No fix is in place. The wire-load estimate stays at 150 fF, because an estimate is not tuned to
steer the integrator, and the ten cases are listed misses in signoff/pending. The VDDL-loss
case at ss_cold and the five supply-order cases at tt, which stopped the same way before, now
run to their end and pass, so their rows were taken out. All four safety decks were run at
their corners with ``scripts/safety.py``: 41 cases passed and 11 are listed misses.

Open observations
-----------------

These were seen in the schematic runs and are not fixed yet. No row of the specification
reads them.

- The high electrode is pushed about 0.25 V above VDD for a few hundred nanoseconds when the
  high side opens, through the Miller capacitor of its gate driver (v_high_cath_v = 3.85 V at
  ff_cold with VDD at 3.6 V, pulse_hi). This forward-biases the PMOS drain junction slightly.
  A current-starved turn-off, like the turn-on, would remove it.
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
