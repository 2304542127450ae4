Design notes
============

Each entry is a failure met while designing Camtide, with its cause and the fix. Figures
name the run that showed them. The entries before the floorplan of the core come from schematic
runs, and those after it from the drawn core.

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

With ngspice's default maximum step, a 270 us pulse took over 6 minutes of CPU. The maximum
step was then set to 0.2 us, which leaves the flat parts of each phase at 50 points in 10 us.

The aim is now at most 15,000 Newton iterations for pulse_hi at tt. It is not met. All counts
below are ngspice's own (``rusage all`` after the transient, on one thread):

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14

   * - Run of pulse_hi at tt
     - Time points
     - Rejected
     - Newton iterations
   * - First cut, schematic core, XSPICE clock source
     - 10,028
     - 2,452
     - 31,233
   * - Attempt 1: clock made inside the co-simulation wrapper
     - 10,028
     - 2,452
     - 31,233
   * - Attempt 2: truncation tolerance 3 (``xtrtol=3``)
     - 7,435
     - 1,770
     - 24,666
   * - Extracted core, predischarge and ramp bias (as it stands)
     - 10,390
     - 2,588
     - 32,434
   * - Attempt 3: maximum step 1 us on the same deck
     - 9,444
     - 2,593
     - 30,680

The stimulus of the pulse benches later moved into benches/pulse_stimulus.spice, which the
model bench shares. The same circuit then took 10,423 time points (2,594 rejected) and 32,586
iterations at tt in the sign-off run of f49902b, because ngspice reads the netlist in another
order. The charges stayed the same to five digits (145.13 and 145.24 nC), and the overshoots
moved from 0.7508% and 0.7855% to 0.7512% and 0.7857%.

Where the points fall, read from the accepted time points of the first cut: 1,125 of the 7,570
accepted points lie in the flat parts at the 0.2 us step. The rest come in about twenty bursts,
each a few hundred points at steps of 5 to 50 ps: the level shifters and the onset gates at
every command edge and delay step, and the low-side switch closing on a charged electrode. One
shifter edge alone costs about 160 points and 600 iterations in a deck of its own.

- Attempt 1. The clock's 540 events never reach the analog solver. The co-simulation is called
  at each accepted time point and runs its own clock to that time, so only output changes force
  a point. The counts did not change by a single iteration, and the clock now lives in the
  wrapper because the deck is simpler that way.
- Attempt 2. With any XSPICE instance in the deck, ngspice uses the option ``xtrtol`` (default 1)
  in place of ``trtol`` (default 7), so the pulse benches integrate with a truncation tolerance
  seven times tighter than the block testbenches. Raising it stops runs instead. A larger step
  across the onset cascade lets a Newton attempt of the kit's PSP model, which has no voltage
  limiting, run off to 1e6 V and overflow, and ngspice starts every retry from that NaN iterate,
  so the step is cut to 2.5e-19 s and the run stops with "timestep too small". Five runs to
  14 us with reltol perturbed by 2% finished 4 times of 5 at ``xtrtol=3`` and once at
  ``xtrtol=7``. A build of the PSP model with Newton limiting added finished every one of them
  and took 20,771 iterations at ``xtrtol=7`` on the first cut's deck, but that is a changed kit model, which the
  sign-off does not simulate, so it was not adopted.
- Attempt 3. A 1 us maximum step saves 5%. It moved the cathodic overshoot by 0.0004%, more
  than the 0.0002% that the ten times finer step moves it on the same deck (``make fine-step``,
  0.75056% against 0.75080%), and it was not kept.

The charge of the cathodic phase also carries an error of the co-simulation. The first cut's
CATH command reached the pin 9.2 ns late at tt (7.6 ns in the fine-step run), because the
co-simulation hands an output to ngspice at the end of the accepted step that contains the
clock edge when it cannot shorten that step. A 9 ns shorter phase is 14 pC less charge, so
figures of charge and mismatch can move by that much between runs that differ only in their
steps. Runs of different steps must be compared with this in mind.

The cost stands in signoff/pending. The run of the fourth row took 163 s of CPU on this machine,
with other runs beside it.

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
"timestep too small", just after the clock edge that raises CATH, while the circuit was quiet.
The clock of the sequencer was then still an XSPICE oscillator. With the clock made inside the
co-simulation wrapper, all 16 samples ran to their end (``signoff sim`` of pulse_lo at tt with
16 samples, extracted core): the mismatch is -0.43% to +0.29% as mean and 3 sigma. The stop
itself is the kind described under Newton attempts that run off below.

Newton attempts that run off
----------------------------

Every "timestep too small" met in the whole-circuit decks since the first cut has the same
signature. A probe module that prints node voltages at every Newton iteration, run on a copy of
pulse_hi with the truncation tolerance raised, showed it at the cathodic onset at tt: one
attempted step of 57 ns spans the whole onset cascade (delay cell, LOW, the bridge driver, GNA,
the first sink unit). The kit's PSP model has no Newton voltage limiting, so the attempt
overshoots every gate by tens of volts, the floating electrodes swing by hundreds, PBIAS reaches
1.6e6 V, and the 101st iterate is NaN. ngspice starts each retry from the last iterate rather
than from the last accepted point, so every retry is NaN too, and the step is cut by 8 until it
stops. The node it names is only the first of its list that missed the convergence test before
the NaN, which is why the named node changes with any edit of the deck.

Whether a run meets such an attempt depends on its step history, not on the circuit, so a run
can stop after an unrelated change (a wire-load estimate of 150 fF against 140 fF, the
extracted core, a perturbed supply ramp). A tighter truncation tolerance keeps the steps short
where the cascades start, and it made every case here run through. The co-simulated pulse
benches already run with 1, which XSPICE sets (see CPU time of a pulse), and the safety decks,
which have no XSPICE instance, now set ``trtol=1`` themselves. Before that, the ANOD to
DISCHARGE deck stopped at 10.30 us and supply_order at 0.770 ms, both at tt, once the extracted
core and the ramp bias were in. The option is the decks' own, so no other bench moves.

The sign-off runs of 2026-12-21 met such stops in the mismatch samples of the pulse benches.
In the first, sample 7 at tt stopped in both pulse benches, which share their first 12 us. The
same probe, on a copy of that run, showed a quiet circuit in sleep: the last point was accepted
at 9.5127 us, and the very first iterate of the next attempt, 20 ps later, is NaN on every
probed node, with no run-off before it. The detector's gate filter then moved from ``rhigh`` to
``rppd``, and in the next run samples 2 and 4 stopped instead, at 4.93 us and 5.54 us while
VDDLOK rises after power-up, and sample 8 of the low range at 15.50 us. Each ends with 101
iterations for every retry, the signature above. Nothing in the bench or the circuit is wrong at
those moments, so the stops are listed in signoff/pending as faults of the simulator, with the
statistic of the samples that ran.

Crossings
---------

The locked corners pair slow MOS with worst-case passives at 3.0 V and fast MOS with best-case
passives at 3.6 V. ``make crossings`` runs every block testbench, and pulse_hi on the whole
circuit with the extracted core, at four crossings of its own: slow and cold at 3.0 V, fast and
hot at 3.0 V, slow MOS with best-case passives at 70 C and 3.0 V, and fast MOS with worst-case
passives at 0 C and 3.6 V. Its record is doc/crossings.txt. No block stopped working and no
figure left its block's budget, so no row was added. The figures that decide it, from the run
of 2026-12-21 (schematic blocks, extracted core in pulse_hi):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss, 0 C, 3.0 V
     - ff, 70 C, 3.0 V
     - ss, bcs, 70 C, 3.0 V
     - ff, wcs, 0 C, 3.6 V
   * - Reference unit current (uA)
     - 4.08
     - 6.20
     - 6.26
     - 4.15
   * - Lowest VDDL at which a shifter switches (V)
     - 0.70
     - 0.50
     - 0.64
     - 0.56
   * - Rising threshold of VDDLOK (V)
     - 0.929
     - 0.801
     - 0.866
     - 0.949
   * - Bridge on-resistance, PMOS and NMOS (Ohm)
     - 35, 22
     - 26, 24
     - 40, 28
     - 23, 19
   * - Discharge switch on-resistance (Ohm)
     - 28
     - 32
     - 36
     - 23
   * - Sink compliance at high range, 150 uA in (V)
     - 0.30
     - 0.32
     - 0.33
     - 0.29
   * - pulse_hi full-scale error, cathodic and anodic (%)
     - +0.25, +0.30
     - +0.02, +0.13
     - -0.05, +0.07
     - +0.49, +0.56
   * - pulse_hi overshoot, largest phase (%)
     - 0.75
     - 0.79
     - 0.91
     - 1.03
   * - pulse_hi wake-up (us)
     - 7.20
     - 5.33
     - 5.39
     - 7.65

The crossing of slow MOS with best-case passives is the one the locked corners miss for
headroom: the reference runs as fast as at ff_hot, so full scale is 1.87 mA, while the switches
are slow and the supply is 3.0 V. The sink still holds its current there. The VDDLOK threshold
stays at least 0.22 V above the lowest VDDL at which a shifter switches, at every crossing, and
below the 1.08 V of the lowest logic supply.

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
  latch that holds 1, and VDD draws 9.7 uA at ss_cold against the deck's own 10 uA (safety
  bench supply_order). No electrode current flows, because VDDLOK holds everything powered
  down.
- ``rshunt=1e12`` is set for every simulation, because the high-impedance electrodes in sleep
  and several off stacks made the gear integrator stop with "timestep too small". It adds at
  most a few pA a node.

Floorplan of the core
---------------------

The core (``idac``, ``sink`` and ``hbridge``) is one cell, drawn by layout/core.py from the
kit's PCells with every wire placed by the script. Its vertical axis is the axis of symmetry of
the sink and the bridge. From the bottom up we placed the bridge, the sink channel, the sink
mirror row and the DAC row, with the bias blocks on the left of the DAC and the segment switches
on its right. The Metal4 supply rails run up both sides, VSS inside and VDD outside.

The sink row holds thirteen columns of 18 um: the input unit at the centre, ten output units and
a dummy at each end. Each column has its cascode at the bottom and its mirror unit above it in
two halves of twelve fingers, with the mirror gate strap between the halves. The output units
are ordered 1 2 3 3 2 I 0 1 1 3 2 by segment, so segments 1 and 2 have their centroid on the axis
and segment 3 sits one third of a column to the left. With the input unit on the axis, no ordering
of one unit and three units of three can put every centroid there. Segment 0 sits next to the input unit, which matters
in low range. The DAC row holds twelve columns of 9 um, the units ordered 8 6 4 2 0 1 3 5 7 9
between two dummies, so each new thermometer unit lands on alternate sides of the axis.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Group
     - x (um)
     - y (um)
     - Metal of its nets
   * - Miller capacitors XCA, XCB
     - -116 to -66, 66 to 116
     - 0 to 51
     - Metal5, TopMetal1
   * - Bridge drivers, A and B legs
     - -39 to -14, 14 to 39
     - 14 to 31
     - Metal1, Metal2
   * - MPA, MPB
     - -29 to -13, 13 to 29
     - 38 to 48
     - Metal2, Metal3
   * - MNA, MNB
     - -9 to -2, 2 to 9
     - 38 to 48
     - Metal2, Metal3
   * - Sink channel (SNK, CG0 to CG3, NCAS)
     - -118 to 114
     - 52 to 57
     - Metal2
   * - Sink cascodes, then mirror halves
     - -117 to 117
     - 58 to 92
     - Metal2, Metal3
   * - IIN pull-down
     - 2 to 3
     - 92.6
     - Metal4 to the DAC
   * - DAC switches, cascodes, units
     - -54 to 54
     - 96 to 116
     - Metal1 to Metal3
   * - DAC cascode bias, PDH inverter
     - -67 to -57
     - 96 to 117
     - Metal2 tracks at y 98 to 101
   * - NCAS bias
     - -86 to -75
     - 96 to 105
     - Metal2 tracks at y 98 to 101
   * - XCNCAS, XCPCAS (over the bias blocks)
     - -116 to -81, -76 to -58
     - 95 to 130
     - Metal5 (VSS), TopMetal1
   * - Segment switches
     - 58 to 111
     - 96 to 103
     - Metal2, Metal3 down to the sink channel

The long nets are SNK (the 2 um Metal2 track under the sink, 186 um, and six risers to the low
sides), NCAS (the channel track from one side of the core to the other and a riser on each side
up to its bias and to the segment switches), CG0 to CG3 (channel tracks to the segment switches
and drops of about 45 um through the sink row), the mirror gate IIN (a Metal1 strap across eleven
columns, with the Metal4 riser from the DAC output), E1 and E2 (Metal3 straps of 63 um to the
capacitors), and the PDH and PBIAS Metal4 buses above the DAC row.

The bottom plates of XCNCAS and XCPCAS are VSS and lie over the bias devices. The bridge
capacitors have E1 and E2 as bottom plates, so nothing is placed under them but the two supply
extensions to the rails.

In the run ``signoff run signoff/core.toml`` of 2026-12-20 (SIGNOFF PASS, extracted layout) the
cell measured 250 um by 132.8 um (33,200 um2) with 1,541 fF of wiring capacitance. Row
core_fullscale gave these errors at 3.0 V, cathodic then anodic phase:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cathodic (%)
     - Anodic (%)
   * - tt
     - +0.15
     - +0.23
   * - ss_cold
     - +0.25
     - +0.30
   * - ss_hot
     - +0.12
     - +0.19
   * - ff_cold
     - +0.15
     - +0.24
   * - ff_hot
     - +0.02
     - +0.13

The same extraction gives 497 fF of wiring on the mirror gate IIN against the 200 fF that the
schematic estimated, 168 fF on SNK (650 fF estimated for OUT and SNK together), 100 to 112 fF on
CG1 to CG3 (50 fF estimated), and 60 fF on each of E1 and E2 (300 fF estimated).

Sink taps too close to the gates
--------------------------------

The first DRC of the sink row (``signoff run --only drc`` on the row alone) gave 468 pSD.j1
errors: the pSD of the substrate ties between the cascodes and the mirror was 0.37 um from the
NMOS gates, and the thick-oxide rule asks for 0.40 um. The ties are now 0.44 um high and centred
in the 1.3 um gap.

Vias and pads
-------------

Several DRC errors of the first full drawing came from vias. Via1 rows on the 1.5 um straps of
the bridge switches were 0.40 um apart (V1.b asks for 0.22 um of space, so a 0.45 um pitch), and
their separate Metal1 pads left notches on the stripes (M1.b). Each stripe now has one pad over
all its vias. Isolated Metal2 and Metal3 pads of stacked vias fell below the minimum area (M2.d,
M3.d), on the DAC's TH stacks and at the lowest via of the sink output drops. The middle pads of
a stack are now 0.52 um long, and the drops reach their lowest via.

Mirrored ties with one contact
------------------------------

The mirrored bridge leg failed LU.d (a well tie may extend at most 6 um beyond a contact). Its
ties were drawn from mirrored coordinates, so the contact count came out negative and only one
contact was placed. The tie and contact helpers now sort their coordinates.

Low-side switches far from a substrate tie
------------------------------------------

MNA and MNB were more than 20 um from the nearest substrate tie (LU.b). A tie now runs
above both low-side switches and joins the driver tie through Metal4.

Wells, implants and ties
------------------------

- NW.e1: the DAC and driver well ties ended 0.22 um from the well edge, and a tie in thick oxide
  needs 0.62 um. The DAC tie was shortened and the driver well widened.
- pSD.e: the segment switches' well tie overlapped the pSD of their PMOS, which the deck reads as
  an abutted tie. The tie moved up by 0.1 um.
- pSD.b: the PMOS switch and the PDH inverter of the DAC bias were 0.37 um apart, and their pSD
  of different heights left a notch. The inverter moved 0.4 um to the right.
- pSD.j1: the tie on top of the 20 um cascode bias NMOS moved 0.1 um up, for the same rule as
  the sink taps.

Track and bus spacing
---------------------

The TH via pad in the DAC switch channel was 0.19 um from the CG jog, the PDH track of the bias
blocks 0.20 um from the NB track, and the PBIAS and PDH Metal4 buses 0.20 um apart. The minimum
space on Metal2 and Metal4 is 0.21 um. The TH via and the PDH bus moved up by 0.1 um and the PDH
track down by 0.1 um.

Capacitor top-plate tabs
------------------------

The TopMetal1 tab from XCA's top plate to its TopVia1 overlapped the plate by only 0.12 um and
left a notch (TM1.b, 1.64 um), and the bias capacitors' tabs enclosed their TopVia1 by 0.29 um
(TV1.d, 0.42 um). The tabs now overlap the plate by 0.8 um or more and enclose the via by 0.49 um.

Replica body on a source node
-----------------------------

LVS could not match the NCAS replica XMNB2 of ``sink``, whose body was on NB in the schematic.
The layout has no isolated p-well, so every NMOS body is the substrate. The schematic now puts
the replica's body on VSS, with a comment beside it. The cascodes that it copies have their
bodies on VSS too.

Supply and dummy connections found by LVS
-----------------------------------------

``signoff extract signoff/core.toml core`` showed three opens while the cell was assembled:

- The right bridge leg's and the segment switches' wells were not on VDD, because the two VDD
  rails were joined by nothing. A Metal5 link now joins the two high-side well ties across the
  axis.
- The segment switches' well tie ended short of its via to the VDD rail.
- In the DAC row alone, the gate strap of the left dummy unit did not reach its VDAC stripe, so
  the dummy had a floating gate and was not dropped as a shorted device.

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

That filter was first drawn in ``rhigh``. The design takes its resistors from ``rppd``, so the
filter is now ``rppd`` of 0.5 um by 640 um (about 0.32 MOhm at tt, against 0.32 MOhm of the
``rhigh`` strip). With it SENSE stays above -0.20 V at ss_cold in the block testbench and above
-0.22 V at tt in vddl_loss, and VDDLOK settles after a joint power-up in 7.6 us at ss_cold
(block testbench of ``vddl_det`` at the crossing of slow and cold, and ``signoff sim`` of
vddl_loss at tt, schematic).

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
2 Ohm and 20 pF. Every case then ran through at each of its corners. With the extracted core and the ramp
bias in, two decks stopped again at tt, and the decks now also set ``trtol=1`` (see Newton
attempts that run off, which traces the mechanism). With that tolerance the interlock and
supply_order decks run at a 50 ns step (100 ns on the ramp) and still run through at their
corners: supply_order takes 27,800 Newton iterations at tt instead of 124,400, and the interlock
deck 91,900 instead of 170,000, with the same figures to three digits (``signoff sim`` at tt,
ss_cold and ff_hot).

The decks also dropped their own ``rshunt`` of 1 to 3 GOhm. It loaded the VDDL detector, so
VDDLOK rose near 1.07 V on the ramp at tt instead of 0.92 V, and it drew about 0.9 uA from VDD
by itself. With
VDDL held at 0.6 V and every latch at 1, VDD drew 10.64 uA at ss_cold with ``rshunt=3e9`` and
9.73 uA with the sign-off's 1 TOhm (supply_order, schematic), against the deck's 10 uA. The
current itself is the shifter latch that holds 1 against its half-on pull-down, as noted in
the open observations above.

Sequencer testbench
-------------------

The bench ``sequencer`` (``python3 scripts/sequencer_bench.py``) runs rtl/seq.sv twice. In the
first run, Icarus runs the sequencer and a checker inside ngspice's d_cosim, and the sequencer
drives the behavioural model through 2 kOhm and 20 fF on each pin into the specification's
electrode. In the second, Icarus runs the reset test alone. The script compiles both into the
run's folder, so a patched rtl/seq.sv is what runs, and it needs build/camtide.osdi from
``make model``. It prints ``errors`` (failed checks of the first run) and ``unknown_outputs``.

The checker keeps its own reference of the state table. A pulse starts on the clock edge at
which EN is high, the configuration is legal and the latched period has passed since the last
start, and the code, the range and every length are latched on that edge. At each falling edge
we compare PD, CATH, ANOD, DIS, RANGE, T[9:0] and CFG_ERR with the reference. RANGE and T carry
the latched range and code from WAKE to SETTLE and are 0 elsewhere, and CFG_ERR follows the
configuration one cycle later. A wrong output is reported once per state visit, with the pulse,
the state, the cycle and both values. Two checks stand apart from that comparison: DIS or PD
rising in the cycle after ANOD (SETTLE left out), and a pulse leaving SLEEP while EN is low or
the configuration is illegal.

Every field of the configuration, EN included, is rewritten at random (fixed seed) on the first
and the middle cycle of every state, and every 50 cycles of SLEEP, so the pulse in progress sees
a new code, range and length in each state. Whenever the next edge may start a pulse, the next
step of a fixed schedule is written instead. Between pulses 3 and 4 the schedule holds, for four
due edges each with EN high, a zero in each length and in the period, lengths one cycle longer
than the period, and codes 11 and 15, and then a legal configuration with EN low. The pulses,
in cycles of 1 us:

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 10 8 8 10 8 10 10 32

   * - Pulse
     - Code
     - Range
     - PREDIS.
     - WAKE
     - Phase
     - INTERPH.
     - SETTLE
     - DISCH.
     - Period
     - Purpose
   * - 1
     - 10
     - high
     - 3
     - 3
     - 40
     - 10
     - 2
     - 100
     - 200
     -
   * - 2
     - 5
     - high
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 7
     - every length at its minimum, filling the period
   * - 3
     - 1
     - high
     - 2
     - 3
     - 20
     - 1
     - 1
     - 30
     - 100
     -
   * - 4
     - 4
     - high
     - 3
     - 3
     - 20
     - 4
     - 2
     - 20
     - 72
     - filling the period
   * - 5
     - 10
     - low
     - 15
     - 8
     - 60
     - 6
     - 6
     - 50
     - 250
     - longest PREDISCHARGE
   * - 6
     - 3
     - low
     - 4
     - 3
     - 30
     - 5
     - 4
     - 40
     - 120
     -
   * - 7
     - 0
     - high
     - 5
     - 3
     - 25
     - 3
     - 2
     - 20
     - 90
     - code 0
   * - 8
     - 7
     - high
     - 1
     - 130
     - 300
     - 140
     - 15
     - 600
     - 1500
     - upper bits of WAKE, phase and INTERPHASE, longest SETTLE
   * - 9
     - 2
     - high
     - 2
     - 3
     - 15
     - 2
     - 3
     - 4100
     - 8200
     - upper bits of DISCHARGE and period
   * - 10
     - 8
     - low
     - 6
     - 4
     - 40
     - 4
     - 4
     - 30
     - 140
     -
   * - 11
     - 6
     - high
     - 2
     - 5
     - 12
     - 3
     - 1
     - 9
     - 60
     -
   * - 12
     - 9
     - high
     - 4
     - 3
     - 35
     - 2
     - 5
     - 25
     - 120
     -
   * - 13
     - 2
     - low
     - 3
     - 3
     - 50
     - 8
     - 7
     - 40
     - 200
     -

On the ngspice side, each phase's charge is the electrode current from its command's rise to
the next command's rise (PD's rise after the anodic phase), as in the pulse testbenches. It is
held to code x unit current x command width, less the charge that the model's onset loses and
plus the charge of its turn-off tail, with the unit current, the anodic gain, the delays and the
time constants read from the model instance (see Behavioural model). The tolerance is 1% of that charge and 25 pC. The
tissue charges the low electrode's 5 pF pad to about VDD when the high side closes (16.5 pC at
3.3 V), and a one-cycle SETTLE or INTERPHASE cuts about 0.3% of the turn-off tail. A doubled
cathodic current and an anodic current of the wrong sign, each in a private copy of the model,
failed 11 of the 11 held phases of that kind with a non-zero code. The phases are counted
before any is measured, so a sequencer that drops a phase fails a check rather than a
measurement.

Pulse 2 is printed and not held. Its phases are shorter than the onset, and a one-cycle WAKE
leaves the model's discharge switch about 4% on (its gate falls with 0.3 us) when the cathodic
phase starts. That pulse carried 0.76 nC cathodic against 0.40 nC expected, and a WAKE of 2
cycles still added about 30 pC, so every pulse whose charge is held has a WAKE of 3 cycles or
more. The specification does not forbid a shorter WAKE, and no transistor run has yet shown
whether the circuit's discharge switch overlaps the cathodic onset in the same way.

The reset test forces every register of ``seq`` to X (the state register, an enum that Icarus
cannot force without its type, must start unknown instead), holds every input at X, asserts
reset with the clock unknown, clocks it eight times with the inputs still unknown, and then
releases it into a pulse. ``unknown_outputs`` counts the output bits that were X or Z at any
of the 49 samples.

The co-simulation uses a 100 ns unit, the coarsest that holds the clock's half period, and
the transient's maximum step is that unit. ngspice rejects a step and backs up past a time that
Icarus has already run, which Icarus reports as a time reversal and the script counts as a
failed run. With the 10 ns unit of seq_cosim.sv the backups reached 153 ns, and with a 1 us
maximum step the fitted model of the model bench met one at 10.75 ms. Because Icarus advances in
whole units, an edge reaches the model up to 0.1 us late, so the charge is held to the width
measured at the model's pin. The checker's own comparisons are cycle-exact in Icarus.

The bench found one bug in rtl/seq.sv. A configuration whose lengths add up to exactly the
period is legal, but the next pulse started one cycle late, because a pulse could start only
from SLEEP, and such a pulse leaves no SLEEP cycle. Pulse 2 of the schedule showed it. A pulse
may now also start from the last DISCHARGE cycle, so the period holds. The planted fault
``anodic_length_unlatched`` loads the anodic length from the live input instead of the latched
one, and the bench reports 243 failed checks with it.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Result (``signoff sim signoff/camtide.toml sequencer --corner tt``)
     - Value
   * - Pulses and output comparisons
     - 13 and 77,469, none failed
   * - Held phase charges, largest gap to the expected charge
     - 15 pC (pulse 13, cathodic), 1.1% at most
   * - Output bits unknown after reset
     - 0 of 16
   * - ngspice cost (``rusage all``)
     - 149,494 time points, 312,417 Newton iterations
   * - CPU time of the bench, Icarus and ngspice
     - 23 s (38 s wall)

Sequencer flow
--------------

The flow's platform folder holds two slow and two fast libraries of the standard cells, for
1.08 V and 1.35 V and for 1.32 V and 1.65 V. A first timing run on the routed sequencer picked
its Liberty by a wildcard, so the second file of each pair replaced the first, and the corners
were timed at 1.35 V and 1.65 V. Hold slack at the fast corner read 0.093 ns instead of
0.145 ns at 1.32 V. The timing runs now take each corner's files from the flow's own
SLOW_LIB_FILES and FAST_LIB_FILES, which name the 1.08 V and 1.32 V libraries of the 1.2 V
domain.

The sign-off run of f49902b routed the sequencer with hold slacks of 0.275 ns and 0.097 ns (slow
and fast), where the flow's first record gave 0.400 ns and 0.145 ns from the same settings and
seed. The flow itself repeats exactly. Two runs of flow/run.sh at ff779e5, started together
into separate folders under /tmp, wrote byte-identical results at every stage: the synthesised
netlist, the floorplan, each placement step, the clock tree, global and detailed routing, fill,
and 6_final.odb, .def and .v. Only 6_final.gds and 6_final.spef differ, in the time stamps of
their headers. The thread count is fixed (``NUM_CORES = 2``, and ``-threads 2`` in the script's
own timing runs), placement and routing take ``OR_SEED = 1``, and the two folders' absolute
paths reached no result. Both runs gave the sign-off run's figures.

The first record came from another netlist. The flow was committed on a branch whose
rtl/seq.sv did not yet start a pulse from the last DISCHARGE cycle, and the merge brought that
change in. The tree of that commit (728796f), run through the same script, gives 1,179 cells
after synthesis, 1,326 after routing and hold slacks of 0.400 ns and 0.145 ns again, against
1,071 and 1,221 cells for the present RTL. The README's figures are now those of the present
RTL. Any change to rtl/seq.sv moves them, so they are renewed with it.

Behavioural model
-----------------

model/camtide.va is pin for pin the ``camtide`` subcircuit. OpenVAF compiles it (``make model``,
build/camtide.osdi). Its dynamics are internal nodes of 1 uF integrated by ``ddt``, because
OpenVAF compiles the event and delay operators but evaluates them wrongly. The commands come
from the deck through smooth logic thresholds at half of VDDL.

- The bias follows power-down with one time constant, the wake-up (``tau_wake``).
- In high range a phase's current is the sink's first unit plus the other nine. The first unit
  starts when the high-side ramp reaches a low level (``delay_first``) and rises with
  ``tau_first``. The others pass once the ramp reaches half (``delay``) and rise through a
  second-order section (``f_onset``, ``zeta``). At the command's fall the nine stop and the first
  unit decays with ``tau_tail``. In low range the first unit is the whole current, with its own
  start, rise and tail. The model bench runs high range alone, so these three were read once from
  pulse_lo at tt (extracted core, 2.68 us, 0.34 us and 0.48 us) with the fit's definitions.
- The electrode current is code x unit current x bias x onset, taken from the low electrode with
  a soft compliance near VSS. The high electrode is switched to VDD through ``r_high`` as the
  ramp closes it, and each discharge switch is ``r_discharge`` to VSS.

The bench ``model`` (scripts/model_bench.py) fits the model at each corner from two block runs
through the sign-off's header and netlist, so the core is simulated from its extraction:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Run
     - Circuit and stimulus
     - Parameters
   * - benches/model/gain.spice
     - reference and drawn core, every unit on, 1 kOhm load, four static states
     - ``unit_hi``, ``unit_lo``, ``anodic_gain``, ``anodic_gain_lo``, ``dac_unit``
   * - benches/model/onset.spice
     - reference, onset, drawn core and discharge switches into the electrode: wake-up, a 20 us
       cathodic phase, then DIS and PD asserted
     - ``tau_wake``, ``first``, ``delay_first``, ``tau_first``, ``delay``, ``f_onset``,
       ``zeta``, ``tau_tail``, ``r_discharge``

The wake-up is the DAC current's settling to 2% after PDH falls, divided by ln 50. The onset
shape is fitted on a grid of natural frequency and damping over the first 6 us, and for each
point of the grid ``delay`` is set so that the model loses exactly the charge that the
transistors lose in the onset. ``tau_tail`` gives the turn-off exactly its charge too. Each
switch's resistance comes from the current that the double layer drives through both switches,
and switches that carry no current read as open.

The fitted model then runs two decks from pulse sources with the sequencer's default lengths
(benches/model/sequence.spice). benches/model/pulse.spice runs one pulse, whose charge per
phase is held to the transistor pulse's (``q_error_pct``, row model_charge), each counted from
its own command edges. benches/model/train.spice runs 1000 pulses, and ``vdl_mv`` is the
double-layer voltage at the end of the 1000th discharge (row double_layer). The bench also runs one
transistor pulse of the whole circuit (the pulse testbench, high range, full scale, to 2 us past
DIS rising), beside the other runs because it is the longest of them.

Failures met while building it:

- The onset run stopped with "timestep too small" at 8.25 us (tt), at the cathodic onset. The
  run has no XSPICE instance, so it integrated with ngspice's default ``trtol`` of 7. Both block
  runs now set ``trtol=1``, as the safety decks do (see Newton attempts that run off).
- The first model had one envelope with a rise and a fall time constant and a second-order
  section. It kept the charge, but its onset missed the transistors' by 14% rms (tt), because
  the real onset carries no current for about 1.1 us, then one unit, then the other nine at
  about 2.6 us. The first unit with its own start and the nine gated by the ramp bring it to
  2.8% rms.
- With the pulse testbench's stimulus, a model pulse took 4,750 time points, and 1000 pulses
  would have taken hours. The co-simulated sequencer and the kit buffers hold the step near
  10 ns throughout, so the train runs from pulse sources with the sequencer's default lengths.
  It also runs at ngspice's default ``reltol`` of 1e-3: at 1e-4 it took twice the time points
  (2,157,000 for 1000 pulses at tt), and the figure of 19 pulses moved by less than 0.001 mV.
- The model's single pulse still ran the co-simulated sequencer, and at ss_cold ngspice backed a
  rejected step of the model to 15.47 us, before an edge that Icarus had already run at 15.5 us
  ("time reversal"). The model's pulse now runs from the same pulse sources as the train.

Sign-off time
-------------

The clean-clone run of .ci/run at f49902b on 2026-12-21 ended SIGNOFF OPEN (only the two
mismatch rows, which are pending) and SIGNOFF PASS for the core, and caught all four planted
faults. ``make test`` took 7,167 s on 8 cores and 39,728 s of user CPU (662 CPU-minutes). The
stages took 0 s (rtl), 1 s (model), 3 s (layout), 13 s (pytest), 7,041 s (signoff) and 110 s
(signoff-core). The aim is 30 minutes on 8 cores, and it is missed on this machine.

This machine is about five times slower for each Newton iteration than the one of the run
before. pulse_hi at tt took 32,586 iterations and 777 s of analysis time here, against 32,434
iterations and 163 s there. The ngspice analysis time of the run divides as follows:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Benches
     - Analysis time (s)
     - Share
   * - pulse_hi, 26 runs (5 corners, 5 at 3.0 V, 16 samples)
     - 18,366
     - 42%
   * - pulse_lo, 21 runs
     - 11,200
     - 26%
   * - model, 5 corners (block runs and transistor pulse)
     - 4,853
     - 11%
   * - model under the planted fault shifter_outputs_swapped, 5 corners
     - 4,315
     - 10%
   * - safety benches (supply_order, interlock, vddl_loss, anod_to_discharge)
     - 4,415
     - 10%
   * - the model's own runs (one pulse and 1000 pulses, both runs)
     - 336
     - 1%

The flow took 381 s wall and 519 s CPU beside the simulations. The model bench costs
52,400 Newton iterations of the transistor circuit a corner (gain 5,900, onset 14,800, pulse
32,300 at tt), or 1.6 pulses of pulse_hi, within the two pulses that its planted fault can
afford. The three faults of signoff/camtide.toml ran after every other run, two model corners
at a time, and took 1,774 s at the end. The pulse runs stay the lever (see CPU time of a
pulse).

Low codes and the model's low range
-----------------------------------

The pulse at code 1 in low range (bench pulse_code_lo at tt, ``--at code=1``, extracted core)
overshot by 23.5% in its cathodic phase and 22.0% in its anodic phase. The cause is that of the
low-range overshoot from the high-side ramp (above), at a tenth of the current. Both electrodes
ramp from VSS to 3.28 V at about 0.35 V/us, and the tissue carries 18.44 uA against a final
14.94 uA from 3 us to 11.5 us after CATH rises. The extra 3.5 uA does not scale with the code,
so the overshoot grows as the code falls. The current settles
only when the ramp ends, so the wake-up reads 15.0 us. The charge of the two phases still
matches (-0.032%), because both carry the same ramp. The blocks are not changed for it yet. A
slower low-range ramp would lengthen the wake-up further, so a fix needs a ramp current that
follows the code. The run cost 29,399 Newton iterations and 9,407 time points.

The model's low-range onset (``delay_first_lo``, ``tau_first_lo``, ``tau_tail_lo``) keeps its
tt defaults at every corner. We tried fitting it from the bench's onset run, with a 10 us
low-range cathodic phase after the high-range one, RNGH falling 1.5 us after the first phase and
the discharge moved to 43 us. At tt the run grew from 14,784 to 22,960 Newton iterations
(4,604 to 7,170 time points), against the few thousand that the bench may add. Of the accepted
points, 635 fell in the first 2 us of the low-range onset and 869 in its turn-off, each edge as
costly as in high range. The change was withdrawn. Its runs at ss_cold, tt and ff_hot gave a
low-range start of 3.82, 2.67 and 1.77 us (22,091 to 23,110 iterations), so the tt defaults
(2.68 us) hold within about 1.1 us and the model's low-range charge within about 1% of a 100 us
phase at the extremes.

Logic rail and pin loads of the pulse stimulus
----------------------------------------------

The pulse benches drove the pins from fifteen kit buffers on a rail of 2 Ohm and 20 pF (40 ps),
with no wire load on the pins. That rail is not what a logic block on the chip could supply, and
the mismatch stops of the sign-off run named that rail or a buffer output (samples 4 and 13 of
pulse_hi, 13 and 15 of pulse_lo, see Newton attempts that run off). The stimulus now gives the
rail 1 nF of decoupling behind the same 2 Ohm, as the cells and decap cells of a logic block
would, and every pin 50 fF of estimated routing from that block. The IP is unchanged.

We counted where the work of pulse_hi at tt goes before changing anything. Copies of the deck
were stopped at the times below and printed ``rusage all`` at each stop. The stops shift the
steps a little, so these runs differ from the plain deck by about 0.2% (32,639 against 32,586
iterations before the change). Each cell gives accepted points, rejected points and Newton
iterations.

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 22

   * - Window
     - Time (us)
     - Before
     - After
   * - Power-up and sleep
     - 0 to 9.45
     - 580, 263, 2,929
     - 599, 262, 2,964
   * - Reset release, DIS rises
     - 9.45 to 10.5
     - 321, 103, 1,439
     - 331, 107, 1,506
   * - Predischarge
     - 10.5 to 12.45
     - 16, 1, 44
     - 16, 1, 44
   * - PD falls (wake)
     - 12.45 to 13.5
     - 585, 228, 2,709
     - 586, 232, 2,691
   * - Wake
     - 13.5 to 15.45
     - 13, 0, 26
     - 13, 0, 26
   * - CATH rises, onset
     - 15.45 to 16.5
     - 757, 294, 3,530
     - 765, 293, 3,545
   * - Cathodic phase
     - 16.5 to 115.45
     - 965, 201, 3,199
     - 966, 203, 3,202
   * - CATH falls
     - 115.45 to 116.5
     - 1,049, 400, 4,615
     - 1,050, 385, 4,550
   * - Interphase
     - 116.5 to 135.45
     - 103, 0, 207
     - 104, 0, 208
   * - ANOD rises, onset
     - 135.45 to 137
     - 793, 316, 3,621
     - 802, 312, 3,620
   * - Anodic phase
     - 137 to 235.45
     - 935, 197, 3,101
     - 934, 198, 3,100
   * - ANOD falls
     - 235.45 to 236.5
     - 1,038, 395, 4,548
     - 1,040, 394, 4,527
   * - Settle
     - 236.5 to 237.45
     - 16, 0, 32
     - 14, 0, 29
   * - DIS rises
     - 237.45 to 238.5
     - 530, 169, 2,296
     - 530, 163, 2,251
   * - Discharge
     - 238.5 to 270
     - 163, 1, 343
     - 162, 1, 341
   * - Whole run, stopped copy
     - 0 to 270
     - 7,864, 2,568, 32,639
     - 7,912, 2,551, 32,604
   * - Whole run, bench deck
     - 0 to 270
     - 7,823, 2,594, 32,586
     - 7,866, 2,541, 32,361

The step in each burst is set inside the IP. We saved every node of copies of the deck (the old
stimulus up to 17 us, the new one for the whole run) and ranked the nodes by their change in slope between accepted points, which stands in for the
truncation error that ngspice holds to:

- power-up: the VDDL detector (``xdet``), the onset's select latch, the PD shifter and the
  reference;
- reset release and DIS rising: the DIS shifter, DISEN, the discharge gate and both electrodes;
- PD falling: the reference's kick and mirror, the discharge gate opening, the DAC output and the
  first onset step;
- CATH and ANOD rising: the shifter of the command, the onset's delay steps (STEP1B, STEP2B) and
  the sink gates, then the segments and the electrodes over the next 3 us;
- CATH and ANOD falling, the largest bursts: the capacitors of the turn-off delay chain, the hold
  latches, the double layer and the electrodes.

No buffer node and not the logic rail leads in any burst. Copies cut at 17 us took 7,147
iterations up to 15.45 us as they were, 7,188 with the 1 nF rail alone and 7,264 with the rail
and the wire loads, so neither lead changes the cost, and the whole run costs the same (32,361
against 32,586). Halving the cost needs fewer points in the bursts above, which no change of
the stimulus tried here gives. The earlier attempts with the tolerance are under CPU time of a
pulse.

The figures at tt moved by no more than ``make fine-step`` moves them, except the peak VDD
current at the discharge edge, which is no row's figure. The rows use the first group:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - pulse_hi before
     - pulse_hi after
     - pulse_lo before
     - pulse_lo after
   * - Charge per phase (nC)
     - 145.13, 145.24
     - 145.13, 145.24
     - 14.612, 14.624
     - 14.612, 14.624
   * - Charge mismatch (%)
     - -0.075661
     - -0.07566
     - -0.081123
     - -0.081125
   * - Full-scale error (%)
     - 0.23486, 0.30742
     - 0.23486, 0.30742
     - 0.45824, 0.45849
     - 0.45824, 0.45849
   * - Onset overshoot (%)
     - 0.75116, 0.78569
     - 0.75128, 0.78559
     - 2.3008, 2.301
     - 2.3008, 2.301
   * - Wake-up (us)
     - 6.3854
     - 6.3855
     - 14.741
     - 14.741
   * - Overhead (uA)
     - 180.15
     - 180.15
     - 180.14
     - 180.14
   * - Peak VDD current at each turn-off (mA)
     - 2.1898, 2.1905
     - 2.1899, 2.1905
     - 0.65606, 0.61431
     - 0.65596, 0.6143
   * - Peak VDD current at discharge (mA)
     - 2.5375
     - 2.5843
     - 2.3334
     - 2.3793
   * - Highest electrode voltage (V)
     - 3.5336, 3.5336
     - 3.5336, 3.5336
     - 3.5336, 3.5336
     - 3.5332, 3.5336

The final currents, the DAC current and the electrode voltages 30 us into discharge did not
change in the digits printed. All figures come from ``signoff sim signoff/camtide.toml`` at tt
with the extracted core.

At ss_cold and ff_hot we ran the decks that ``signoff sim`` writes for those corners by hand,
once as they are and once with the old rail and no pin loads, and read them with
scripts/pulse_figures.py. The charges, full-scale errors and overheads did not change in the
digits printed, and the mismatch moved by at most 5e-6 percentage points. To see how far the
step alone moves the figures at ff_hot, the old decks also ran with the ten times finer maximum
step of pulse_hi_fine. Overshoot and wake-up (before, after, and the finer step on the old
stimulus):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - After
     - Finer step
   * - pulse_hi ss_cold, overshoot (%)
     - 0.746994, 0.754274
     - 0.746994, 0.754274
     -
   * - pulse_hi ss_cold, wake-up (us)
     - 7.19805
     - 7.1983
     -
   * - pulse_hi ff_hot, overshoot (%)
     - 0.644558, 0.80245
     - 0.644548, 0.802018
     - 0.644352, 0.801628
   * - pulse_hi ff_hot, wake-up (us)
     - 5.60635
     - 5.60643
     - 5.6066
   * - pulse_lo ss_cold, overshoot (%)
     - 2.16042, 2.16026
     - 2.16042, 2.16015
     -
   * - pulse_lo ss_cold, wake-up (us)
     - 17.6453
     - 17.6456
     -
   * - pulse_lo ff_hot, overshoot (%)
     - 2.45119, 2.45018
     - 2.45034, 2.45018
     - 2.44853, 2.44828
   * - pulse_lo ff_hot, wake-up (us)
     - 11.7771
     - 11.7772
     - 11.7711

Every move stays inside what the finer step gives at the same corner. The finer step also moved
the charges by up to 17 pC and the mismatch by 0.016 percentage points there. The one figure
that moved beyond the step is the peak VDD current at the discharge edge, which no row reads. It
rose by 1.8% at tt (2.5375 to 2.5843 mA, pulse_hi) and by 0.8% at ff_hot (3.7407 to
3.7714 mA), while the finer step moved it by 0.001 mA, so it comes from the new stimulus. Which
of the two elements moves it was not run.

The cost at the corners did not change either. Newton iterations before and after:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Before
     - After
   * - pulse_hi tt
     - 32,586
     - 32,361
   * - pulse_hi ss_cold
     - 33,442
     - 33,763
   * - pulse_hi ff_hot
     - 30,720
     - 30,870
   * - pulse_lo tt
     - 29,785
     - 29,646
   * - pulse_lo ss_cold
     - 30,332
     - 30,547
   * - pulse_lo ff_hot
     - 28,199
     - 28,394

With the new stimulus and ``xtrtol=7`` set in a copy of the deck, pulse_hi at tt stopped at
0.377 us in the supply ramp with "timestep too small" at a node inside the PD buffer, the
signature of Newton attempts that run off. A looser tolerance therefore still waits for a cure
of that run-off, and it was not pursued.

We reproduced the mismatch stops on copies of the sample decks of ``signoff sim
signoff/camtide.toml pulse_hi --corner tt --samples 16`` (default seed), cut at 25 us. Sample 4
of pulse_hi stopped at 15.513 us, where CATH rises, naming vddlb, as in the sign-off run.
Sample 13 ran through on its cut copy, whose stops for ``rusage`` had shifted its steps, and
the pulse_lo samples were not repeated on the old stimulus. Sample 4 ran through with the new
stimulus, and also to 17 us with the 1 nF rail alone and with the wire loads alone, which shows
again that the stop follows the step history. We then ran every sample of both benches with
the new stimulus:

- pulse_lo: all 16 samples ran to 25 us, and samples 13 and 15, which stopped in the sign-off
  run, also ran the whole 270 us (29,773 and 30,078 iterations, mismatch -0.0771% and
  -0.0787%);
- pulse_hi: samples 4 and 13, which stopped in the sign-off run, ran the whole 270 us (32,815
  and 32,548 iterations, mismatch -0.0792% and -0.0755%), and 14 further samples ran to 25 us;
- sample 14 of pulse_hi, which finished in the sign-off run, now stops at 15.503 us where CATH
  rises, with "timestep too small" naming vddlb.

The new stimulus therefore moves the stop to another sample and does not cure it, as the
earlier entries found for other edits of the netlist. The cut runs took 12,800 to 13,300
iterations (pulse_hi) and 11,700 to 12,100 (pulse_lo) each. The stimulus was first kept, because a
logic block's rail and routed pins are what the IP will see and no row moved beyond the step,
and then withdrawn with the onset order of the next entry (see there). The safety decks were
left as they are, because the same change did not make the pulse cheaper.

Electrodes beyond the rails
---------------------------

pulse_hi at tt took the high electrode to 3.534 V, 234 mV above VDD, about 0.33 us after each
phase command fell, and the anodic onset took E1 to -296 mV (-31 mV in low range). The segments
opened first, so only the first unit still sank when the high-side gate rose in a few ns, and
the rest of the gate swing coupled through the Miller capacitor into the high electrode. At the
anodic onset the low side pulled E2 from 1.23 V to VSS, and E1 followed through the double layer.
The same onset carried a pulse of 58 to 90 uA for about 150 ns, which was E1's own capacitance
(about 11 pF) discharging through the tissue while the first unit pulled.

An onset order was built that closes each phase's low switch under its own high electrode first,
hands the low side over once the high-side ramp runs, and opens the high side slowly while the
first unit still sinks. In the clean-clone run of .ci/run at 136dfd0 no electrode went above VDD,
none more than 10.2 mV below VSS, the charge through the tissue ahead of the first unit was 8.0
to 27.6 pC, and every row of the specification that was met before was met again. The pulse cost
about 11% more Newton iterations (36,116 for pulse_hi at tt). That run still failed. Under the
planted fault shifter_outputs_swapped the model bench's transistor pulse at tt stopped at
236.66 us, in the anodic turn-off, with "timestep too small" at vddlb, the signature of the
Newton attempts that run off. A planted fault that crashes its bench is not caught, so the
order was withdrawn, with the stimulus of the previous entry, and the IP is as it was before
both. The items electrode_rails and anodic_onset_charge of signoff/pending hold the repair.

Mismatch samples that stop
--------------------------

With the pulse decks of this version, samples 4 and 13 of pulse_hi and 13 and 15 of pulse_lo
stop with "timestep too small" (clean-clone runs of f49902b and 2e504b9). With the onset order
and stimulus of the two entries above, ``signoff sim signoff/camtide.toml pulse_hi --corner tt
--samples 16`` and the same for pulse_lo (default seed, commit 3b698db) stopped samples 5, 11 and
14 of pulse_hi and 5 and 6 of pulse_lo instead, at 9.513 us after the reset release or at
15.502 us where CATH rises, every one naming vddlb, the rail of the kit's buffers. Sample 14 of
pulse_lo ended in a time reversal of the co-simulation's Icarus shim at 237.5 us, where DIS
rises. The clean-clone run of 136dfd0 stopped exactly the same samples.

We tried three cures on copies of the stopped decks, each cut after the stop:

- The logic rail with the decoupling of a logic block and the pins with their routing (entry
  Logic rail and pin loads of the pulse stimulus). It moved the stops to other samples.
- Breakpoints every 0.25 ns through the first 20 ns after the command edge, from a source that
  drives only a resistor, so that no step spans the buffer's switching. Sample 14 of pulse_hi
  with that stimulus (CATH edge, 13,779 iterations to 25 us) and sample 5 with the onset order
  as well (reset release, 16,130 iterations to 20 us) both ran through.
- 1 kOhm and 100 fF between each bridge output and its buffer, so that the buffers see rounded
  edges. The same two samples ran through (13,199 and 14,800 iterations).

Neither of the last two was adopted then. Each changes the steps of every pulse run, and the
stops follow the step history (entry Newton attempts that run off), so a cure counts only once
all 32 samples of both benches and the planted faults' runs have run to their end with it.

With the core's fingers merged (entry Fingers of the extracted core), the steps of every run
changed again. ``signoff sim signoff/camtide.toml pulse_hi --corner tt`` and the same for
pulse_lo at 023b0e3 (default seed) ran samples 4 and 13 of pulse_hi and 13 and 15 of pulse_lo
to their end, and stopped sample 16 of both at 9.513 us, naming vddlb, where the sequencer
leaves reset and DIS rises. The two benches share their first 12 us, so this is one stop.

The RC of the third cure was then run on every sample of pulse_hi at tt (the same command,
with the stimulus's fifteen bridges each driving its buffer through 1 kOhm into 100 fF). It
moved the stop of sample 16 from 9.513 us to 15.503 us, where CATH rises, and stopped sample 9
at 4.816 us, naming node dis. At that moment nothing is commanded: VDDLOK is rising
about 3 us after VDDL reached 1.2 V, the detector's own filter delay, and the regenerative
edge of its output draws up to 0.2 mA from VDD for about a nanosecond (read from the nominal
run's waveforms and every node of a copy of it cut at 5.5 us). A stop can thus come at any
regenerative edge inside the IP, which no breakpoint at the command times reaches. Two further
changes of the stimulus, tried on copies of the nominal run at tt, stopped the nominal run
itself: inverters of the kit (sg13g2_inv_1 from inverted bridges) in place of the buffers
stopped at 15.501 us naming cath, and starting from the operating point with the supplies up
(below, Sign-off work) could not find the operating point at 3.0 V. None of these is adopted.

Two further seeds, ``signoff sim signoff/camtide.toml pulse_hi pulse_lo --corner tt --seed N``
at 023b0e3, once each, without any cure:

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Seed
     - Samples finished
     - High range, mean and 3 sigma
     - Low range, mean and 3 sigma
   * - default
     - 15 of 16 in each range; sample 16 stops at 9.513 us
     - -0.090 to -0.061% (15 samples)
     - -0.52 to +0.27% (15 samples)
   * - 2
     - 16 of 16 in each range
     - -0.082 to -0.065%
     - -0.40 to +0.30%
   * - 3
     - 15 of 16 in each range; sample 14 stops at 9.513 us
     - -0.087 to -0.062% (15 samples)
     - -0.49 to +0.41% (15 samples)

In these 48 draws every stop came at the same place, 9.513 us, and named vddlb. Read from the
accepted points of sample 16 (a copy of its run): the last point is accepted at 9.51271 us,
2.7 ns into the 5 ns ramp of the DIS bridge, while the step has been doubling from 13.5 ps
after the bridge's corner at 9.511 us. The next attempt, about 1.7 ns long, spans the middle of
the ramp, where the buffer's input crosses its threshold and its output and the rail switch
within tens of picoseconds, and it runs off.

The fourth cure keeps steps from spanning that switching: a source of the stimulus with a
corner every 0.25 ns from 9.510 to 9.520 us, which drives only its own resistor, so that each
is a breakpoint. Only the reset release is guarded, because no stop came anywhere else in the
48 draws. On copies of the stopped runs, cut at 16 us, sample 16 of both ranges and sample 14
of seed 3 in both ranges ran through the reset release and the CATH edge. On pulse_hi at tt
(``signoff sim ... pulse_hi --corner tt --samples 0``) the guard adds 277 iterations (33,489
against 33,212) and leaves every figure the same to the digits printed: the steps after the
window come back to those of the run without it.

With the guard, every sample of three draws ran to its end: the local sign-off run of
2026-12-21 at 8cb2f5f (default seed) and ``signoff sim signoff/camtide.toml pulse_hi pulse_lo
--corner tt --seed N --samples 16`` at 8cb2f5f and 915a01d, whose decks are the same, once for
each further seed:

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Seed
     - Samples finished
     - High range, mean and 3 sigma
     - Low range, mean and 3 sigma
   * - default
     - 16 of 16 in each range
     - -0.091 to -0.061%
     - -0.52 to +0.26%
   * - 2
     - 16 of 16 in each range
     - -0.082 to -0.065%
     - -0.41 to +0.30%
   * - 3
     - 16 of 16 in each range
     - -0.086 to -0.062%
     - -0.47 to +0.40%

The whole sign-off run of the same commit stopped no other run either: every corner of both
pulse benches, the model bench's transistor pulses and those of the planted fault
shifter_outputs_swapped, which the guard reaches through the shared stimulus, ran to their end.

Sign-off work
-------------

make test ends with ``make newton`` (scripts/newton_sum.py), which reads every ngspice log of
both sign-off runs, planted faults included, and prints the sum of their Newton iterations
(``Total iterations`` of ``rusage``) and the same sum with each run weighted by its MOS count
over 513, the MOS of the camtide schematic. The count is taken from the run's deck and the files
it includes, as ngspice simulates them. The drawn core is extracted finger by finger, so a
whole-circuit pulse holds 1,103 MOS (658 of them in the core, 60 in the kit buffers) and weighs
2.15. The core's own bench holds 684 MOS and the interlock deck 874. Runs that hold the
Verilog-A model or no MOS (the model's pulse and train, the sequencer's co-simulation) are
summed apart. A log without its count or its deck fails the stage.

The review's run of 2e504b9 made 2.23 million iterations. By this measure it weighs about 4.6
million: 2.97 million in the 47 pulses, 1.03 million in the model bench and its planted fault,
0.55 million in the safety benches and about 0.03 million in the rest. The review's shares of
each group were weighted by the ratio of weighted to plain iterations of the same benches at tt
(``signoff sim`` of the model and safety benches at 0106f9d: 1.93 for the model bench, 1.89 for
the safety benches). The clean-clone run of 136dfd0, with the withdrawn onset order, counted
95 transistor runs of signoff/camtide.toml with 2.50 million iterations, 4.96 million weighted.

The cost is not halved. The lock drops the two pulse_hi runs at the slow corners that repeated
another run exactly. Everything else that was tried left the cost as it was or raised it:

- a logic rail with the decoupling of a logic block and 50 fF on every pin: 32,361 iterations
  for pulse_hi at tt against 32,586 (entry Logic rail and pin loads of the pulse stimulus);
- ``xtrtol=7`` on that deck: the run stops at 0.377 us with a Newton run-off;
- the withdrawn onset order: 36,116 iterations for pulse_hi at tt, 111,300 for the two
  interlock runs against 92,000, and 58,761 transistor iterations for the model bench at tt
  against 52,983.

The bursts at the command edges are set inside the IP (the shifters, delay steps, turn-off
chain, latches and electrodes), so the remaining levers are the circuit's own edges and the
Newton run-off of the kit's MOS model, which keeps the truncation tolerance at 1.

What halves the weight of each whole-circuit run is the core's netlist: each device's fingers
as one instance and the shorted dummies dropped (entry Fingers of the extracted core) bring a
pulse run from 1,124 MOS to 573, weight 1.117 instead of 2.19, and a pulse_hi run at tt from 338 s to 153 s of analysis
time under the same load. Its Newton iterations stay those of the finger-by-finger netlist
within 2%. The accepted time points of that run (8,040) fall as follows: 580 in the supply ramp
and the quiet time up to the reset release at 9.5 us (2,982 iterations up to 9.4 us, from a
copy cut there), 223 at the reset release (9.5 to 9.6 us), 598 at WAKE (12.4 to 13 us), 1,283
in the cathodic onset (15.4 to 22 us), 1,115 at the cathodic turn-off (115.4 to 118 us), 1,285
in the anodic onset (135.4 to 141 us), 1,635 at the anodic turn-off and DIS rising (235.4 to
238.5 us), and 1,321 on the plateaus and in the discharge at the 0.2 us maximum step. Burst by
burst, in accepted time points of pulse_hi at tt, before and after:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Window (us)
     - Magic's netlist (copy of the run at 023b0e3)
     - Merged fingers (023b0e3)
     - Merged, step guard (clean-clone run of 15f53ce)
   * - 0 to 9.5, supply ramp and reset
     - 571
     - 580
     - 580
   * - 9.5 to 9.6, reset release
     - 223
     - 223
     - 355
   * - 12.4 to 13, WAKE
     - 581
     - 598
     - 598
   * - 15.4 to 22, cathodic onset
     - 1,255
     - 1,283
     - 1,283
   * - 115.4 to 118, cathodic turn-off
     - 1,060
     - 1,115
     - 1,115
   * - 135.4 to 141, anodic onset
     - 1,238
     - 1,285
     - 1,285
   * - 235.4 to 238.5, anodic turn-off and DIS
     - 1,575
     - 1,635
     - 1,635
   * - plateaus and discharge
     - 1,320
     - 1,321
     - 1,321
   * - all (Newton iterations)
     - 7,823 (32,599)
     - 8,040 (33,212)
     - 8,172 (33,489)

Three more attempts, each on a copy of that run, were not kept:

- starting from the operating point with the supplies up and the reset released at 2 us
  instead of ramping the supplies: 32,682 iterations at tt against 33,212, because the
  operating point of the powered-down circuit costs most of what the ramp did, and at 3.0 V the
  operating point was not found at all (the first entry of these notes met the same);
- ``reltol=3e-4`` and ``1e-3`` in place of ``1e-4``: the runs stopped with a Newton run-off at
  137.9 us and 15.7 us, naming pd;
- kit inverters in place of the buffers (30 MOS instead of 60): the run stopped at 15.501 us
  (entry Mismatch samples that stop).

The clean-clone run of .ci/run at 15f53ce on 2026-12-21 (8 cores, with other simulations
sharing them for most of the run) ended SIGNOFF PASS on both configurations, with every mismatch
sample finished. ``make test`` took 1,437 s and 7,243 s of user CPU, against 4,689 s and 28,676 s
for the clean-clone run of 136dfd0, so the aim of 30 minutes (entry Sign-off time) is met on this
machine. ``make newton`` counted 100 transistor runs of both configurations with 2,486,022
iterations, 2,445,680 weighted. The same runs weigh 4,829,587 with Magic's netlist of the core
(each run's MOS count with the 534 merged or dropped instances put back), so the sum is 50.6% of
that, and about 53% of the review's run as estimated above. A second clean-clone run, of
4fc160f (the same circuits and benches, later documents), with the cores to itself, took
1,213 s and 7,290 s of CPU and counted the same iterations. By the architecture's budget of
about 1.1 million, which took a pulse run to hold one channel's 513 MOS, the iterations
themselves must be halved, and they are not.

Two runs still repeated work that the sign-off had done elsewhere, and commit fe91364 drops
them:

- The planted fault shifter_outputs_swapped failed row model_charge, so its run simulated the
  model bench at all five corners, 245,187 weighted in the run of 15f53ce. The fault drives nine
  DAC units where the code asks for ten, and moved the figure alike at every corner (+11.04 to
  +11.14%). It now fails row model_charge_tt, the same figure and bounds at tt alone, which the
  sign-off reads from its own model run at tt; the fault's run simulates the model bench once.
  On a copy with the fault's patch applied, ``signoff sim signoff/camtide.toml model --corner
  tt`` gave +11.06 to +11.13% and missed both model_charge and model_charge_tt.
- signoff/core.toml simulated Magic's finger-by-finger netlist (684 MOS in a run of
  core_fullscale, 57,000 weighted over five corners). It now names the merged netlist too, and
  its runs weigh 13,893 in all. Its figures moved by at most 0.0007% (0.22988% against
  0.22940% at tt, 0.30308% against 0.30242% at ss_cold), less than ``make fine-step`` moves
  the anodic phase charge of pulse_hi (0.004%, README). Its lvs check still extracts the
  layout with Magic: with the key set, the patch of the planted fault sink_segment_swap still
  failed lvs on a copy (``signoff run signoff/core.toml --only lvs,pex``). With the key set,
  ``signoff extract`` writes the named netlist back to build/extracted/core.spice, so ``make
  extracted`` takes Magic's extraction from a copy of signoff/core.toml without the key,
  written into build/extracted. ``make dac-curve`` now solves the merged netlist as well
  (datasheet, DAC linearity).

The clean-clone run of .ci/run at fe91364 on 2026-12-21 (8 cores, with the two-core runs of
``make dac-curve`` beside it for about four minutes of its sign-off) ended SIGNOFF PASS on both
configurations. Its circuits, benches and scripts are those of 15f53ce, and the row figures that
the README and the datasheet's table of rows give, read against its report, are the same.
``make test`` took 995 s wall and 6,179 s of user CPU: 963 s for signoff/camtide.toml (rows
855 s, planted faults 107 s), 14 s for signoff/core.toml and 14 s for the tests. ``make newton``
counted 88 transistor runs with 2,270,776 iterations, 2,207,079 weighted: 48.2% of the 4.58
million estimated above for the review's run. By bench (from build/newton_runs.txt of that run):

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Bench
     - Runs
     - Newton iterations
     - Weighted
   * - pulse_hi (8 corners, 16 samples)
     - 24
     - 801,439
     - 895,174
   * - pulse_lo (5 corners, 16 samples)
     - 21
     - 649,083
     - 725,000
   * - model, transistor runs (5 corners)
     - 15
     - 272,984
     - 243,799
   * - supply_order
     - 3
     - 88,286
     - 92,417
   * - vddl_loss
     - 3
     - 66,592
     - 69,707
   * - interlock
     - 2
     - 93,575
     - 62,748
   * - planted fault shifter_outputs_swapped (model at tt)
     - 3
     - 55,425
     - 49,659
   * - anod_to_discharge
     - 1
     - 41,155
     - 43,080
   * - core_fullscale (signoff/core.toml)
     - 5
     - 46,281
     - 13,893
   * - startup, its planted fault, powerdown
     - 11
     - 155,956
     - 11,604

The iterations themselves are not cut: 2.27 million against the review's 2.23 million. There
are fewer runs (88 against 134) and each whole-circuit run weighs half as much, but a pulse run
takes 30,900 to 33,400 iterations on average (pulse_lo, pulse_hi) against about 29,400 in the
review's run (62% of 2.23 million over 47 runs), which counted the stopped samples only up to
their stops. One repeat is left: the model bench's transistor pulse is pulse_hi's run at the
same five corners, cut at 240 us instead of 270 us (about 185,000 weighted). The model's row
reads its transistors from its own run, as each bench runs in its own folder, so it stays.

Fingers of the extracted core
-----------------------------

Magic writes every finger of the drawn core as a MOS of its own: 658 of them for the 128
devices of the schematic, 80 of them dummies whose four terminals are one net. The whole
circuit therefore held 1,124 MOS in a pulse run, and ngspice evaluated the PSP model 1,124
times in every Newton iteration, although the fingers of one device share all four nets and
carry the same voltages. The sign-off now simulates the core from Magic's netlist as a
parasitic extractor's reduction step writes it (``make extracted``,
scripts/reduce_extracted.py, ``extracted`` in signoff/camtide.toml, in the crossings'
configuration and, since fe91364, in signoff/core.toml):

- fingers with the same four nets, width and length become one instance with m fingers. A
  finger's drain area and perimeter belong to its drain net and its source area and perimeter
  to its source net, and the group's totals on each net are kept, so the junctions, whose
  currents and charges are linear in area and perimeter, are the same. PSP is symmetric in
  drain and source, so fingers drawn in either orientation merge;
- the 80 dummies with all four terminals on one net are dropped: no voltage lies across them,
  so they carry no current and no charge;
- every capacitor of Magic's netlist is kept as it stands, with every net name.

The lvs check still matches Magic's own netlist against the schematic, and the reduced one
holds all of Magic's capacitance. Mismatch: the kit scales each instance's threshold and
mobility spread by 1/sqrt(m w l), so a merged instance draws the spread of its fingers' mean;
its width and length spread (3 nm) is drawn once for the group instead of once a finger, 0.03%
of a 10 um finger's width.

The core now holds 128 MOS instances, and a pulse run 573 instead of 1,124. pulse_hi at tt
(``signoff sim signoff/camtide.toml pulse_hi --corner tt`` at 023b0e3, its runs read one by one)
took 33,212 Newton iterations (8,040 time points accepted, 2,643 rejected) and 152.6 s of
analysis time, against 32,599 iterations (7,823 and 2,594) and 338.0 s for the same deck with
Magic's netlist put back in place of the reduced one (a copy of that run's folder, run with
other runs at the same time, so both times are under load). Its figures:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - pulse_hi at tt
     - Magic's netlist
     - Reduced netlist
     - Reduced, ten times finer step
   * - Charge per phase, nC
     - 145.129, 145.239
     - 145.128, 145.237
     - 145.128, 145.231
   * - Overshoot, %
     - 0.751164, 0.785692
     - 0.750621, 0.786286
     - 0.750587, 0.785319
   * - Full-scale error at 3.3 V, %
     - 0.234864, 0.307421
     - 0.235327, 0.307881
     - 0.235327, 0.307884
   * - Mismatch of the nominal run, %
     - -0.0756612
     - -0.0756615
     - -0.0710285
   * - Wake-up, us
     - 6.38536
     - 6.38536
     - 6.38537
   * - Overhead, uA
     - 180.152
     - 180.148
     - 180.148

The finer step is ``make fine-step`` (pulse_hi_fine, ``signoff sim`` at 023b0e3). The charges,
the mismatch, the wake-up and the overhead moved by less than the finer step moves them. The
full-scale error moved by 4.6 ppm of full scale and the cathodic overshoot by 0.00054%, more
than the finer step moves them on the reduced netlist (0.000003% and 0.00003%) but no more than
it moved the cathodic overshoot on Magic's netlist (0.00059%, README) and far inside ngspice's
Newton tolerance (``reltol=1e-4``, 100 ppm), which is what differs between the two runs: the
same equations summed in another order take another path of iterates.

One figure moved for another reason. The power-down supply current at ff_hot (bench
powerdown, row powerdown) fell from 47.94 nA to 46.69 nA, by 2.6%. ngspice's ``rshunt=1e12``
of the sign-off's options puts 1 pS from every node to ground, the internal nodes of each MOS
instance included, and 534 fewer instances carry 1.25 nA less through those shunts at 3.6 V.
Copies of that run without ``rshunt`` give 41.8478 nA with the reduced netlist and 41.8481 nA
with Magic's, the same to 8 ppm; the shunts, which stand in for no device, account for 4.8 nA
of the figure with the reduced netlist and 6.1 nA with Magic's.

Charge balance against code
---------------------------

The code sweep (``make codes`` at 2050e52, doc/codes.txt) found the anodic phase 0.6 to 3.1%
larger than the cathodic one in low range at codes 2 to 5 (-3.14% at code 5, ss_cold), while
full scale in both ranges and every high-range code stay within 0.13%. Read from the waveforms of
pulse_code_lo at tt:

.. list-table::
   :header-rows: 1
   :widths: 12 34 27 27

   * - Code
     - E1 and E2 at the ANOD command
     - Half current after CATH
     - Half current after ANOD
   * - 1
     - 3.27 and 3.28 V
     - 2.33 us
     - 0.33 us
   * - 2
     - 3.04 and 3.04 V
     - 2.43 us
     - 0.33 us
   * - 3
     - 2.80 and 2.81 V
     - 2.52 us
     - 0.34 us
   * - 5
     - 2.33 and 2.35 V
     - 2.65 us
     - 0.60 us
   * - 10
     - 1.19 and 1.22 V
     - 2.91 us
     - 2.92 us

The cathodic turn-off brings the electrodes down through the first unit, which sinks until the
low switch opens (entry Shoot-through when the discharge switches close); the charge it takes grows with
the code, so the electrodes wait out the interphase at 1.2 V at full scale but near VDD at low
codes. The anodic onset then closes the low side on an electrode that is already charged, and
the sink's current flows within half a microsecond, about two microseconds before the cathodic
onset's current, which starts from the predischarged electrodes. At code 5 the cumulative
difference reaches -167 pC 5 us into the phases and ends at -155 pC; at codes 1 to 3 the larger
cathodic overshoot, which the high-side ramp's charging current adds, offsets part of it. Not
repaired in this version: holding the electrodes at the same voltage at both onsets, for
instance by a turn-off pull-down that does not scale with the code, changes the onset of every
pulse and needs the whole sign-off again.


The onset from the phase's own voltages
---------------------------------------

The code sweep of 2026-12-21 and its review traced the low-range wake-up (11.8 to 18.3 us), the
overshoot at code 1 (22 to 26% in low range) and the electrodes beyond the rails to one cause:
neither onset started from the voltages that its phase holds. We rebuilt the onset around the
rule that the tissue carries only the sink's current and that every onset starts with the pair
at the high electrode's voltage.

- **Precharge.** At the rising CATH both high sides close for about 0.9 us (cell PRE of
  ``onset``, one reference unit into 3.2 pF). Both gates fall at 5 uA against their 0.22 pF
  Miller capacitors, so both electrodes rise together at about 20 V/us whatever their pad load,
  and with nominal devices nothing crosses the tissue but the residue's own current.
- **Cathodic handover.** E1's low switch closes with the command, under E1's own high side, so
  SNK rides up with E1. At the end of PRE the first unit turns on and E1's high side opens
  through its 5 uA pull-up, so the sink takes E1 down through the tissue. The segments follow.
- **Interphase.** E2's high side stays closed (latch HELD in ``onset``), E1 floats a double-layer
  voltage below VDD, and no current flows.
- **Anodic handover.** The anodic phase waits out the same PRE cell, so both phases reach their
  first unit the same time after their command. E2's low switch closes with the command under
  E2's held high side, the first unit turns on at the end of PRE and E2's high side opens
  through its pull-up. E1's high side closes about 0.1 us before E2's lets go (cell CAT, 0.2 us),
  together with segment 1, so the current moves from one high side to the other while the sink
  holds it.
- **Turn-off.** The segments open with the command, the low switch and the first unit one step
  later (HOLDL), and in the anodic phase E1's high side one step after that (HOLDA), through its
  pull-up while nothing pulls on the electrodes. The wide pull-ups of ``hbridge`` act in
  power-down alone.

Schematic runs of the final circuit (``signoff sim signoff/camtide.toml pulse_hi pulse_lo
--corner tt,ss_cold,ff_hot --schematic`` and the same for pulse_code_lo and pulse_code_hi with
``--at code=1``, at de5fe5f):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Full scale, both ranges
     - Code 1, both ranges
   * - Wake-up
     - 4.02 to 5.13 us
     - 4.06 to 5.15 us
   * - Onset overshoot
     - 0.001 to 0.25%
     - 0.001 to 0.22% low range, 4.0 to 4.7% high range
   * - Nominal charge mismatch
     - -0.12 to -0.01%
     - -0.03 to +0.01%
   * - Lowest electrode voltage
     - -14.1 mV
     -
   * - Highest electrode voltage less VDD
     - 17.7 mV (ss_cold, after the anodic turn-off)
     -
   * - Lead charge
     - 0.6 to 7.2 pC
     -

The high-range overshoot at code 1 is the sink's own step response as each segment's cascode
gate switches (156 uA against 149 uA at tt); the low range has no segment steps.

The onset order that keeps the electrodes within the rails had been withdrawn once because the
model bench's transistor pulse stopped under the planted fault shifter_outputs_swapped. With
this onset and the stimulus's guard at every command edge, that pulse ran to its end at tt in
the local sign-off run of a36cf2e, and row model_charge_tt caught the fault at +11.06 to
+11.14%, so the fault's bench needed no other change.

The first cuts failed as follows.

- **The anodic catch.** E1's high side cannot close before the sink carries the double layer's
  current, a fifth of the phase current, or E2 is pushed above VDD, and it cannot close after E2's
  high side has let go, because E1 then floats down with E2 and pulling it back drives pad charge
  through the tissue on top of the phase current. A stand-in bench (the bridge with a sink
  model and timed gate commands, not kept) held every case with the catch from 0.3 to 0.4 us after
  the handover, against E2's release at about 0.45 us: at 0.45 us the low range overshot by 18% (full scale)
  and 20% (code 1), at 0.2 us E2's side carried 111 uA backwards and E2 went 9.7 mV above VDD. A
  cell of 0.3 us with segment 1 one step later put E2 137 mV above VDD in high range at tt (the
  current was still one unit when E1 reached VDD), so segment 1 now comes with the catch. Three
  catch timers were run against E2's release at tt, ss_cold and ff_hot: an inverter cell of 22 um
  (catch 107 to 13 ns ahead), a ramp sensed by a PMOS of the switch's kind (29 to 159 ns late,
  50% overshoot at low-range full scale at ss_cold) and the inverter cell of 18 um that stays
  (133 to 32 ns ahead).
- **The precharge dip.** Both gates fall by about a volt before their switches conduct, and the
  Miller capacitors pull the floating electrodes below VSS: -54 mV with 0.5 pF at tt, -46 mV with
  0.3 pF at ss_cold, -38 mV with 0.22 pF. With the low switch closed at the command, SNK loads E1
  and the dip is -14 mV.
- **SNK charge at the handover.** With the low switch closed at the handover, SNK charged from
  0.1 V to 2.3 V through it in a nanosecond, E1 dipped by 80 mV and 80 uA crossed the tissue:
  436% overshoot at code 1 in low range at tt, 504% at ss_cold. The low switch now closes with
  the command (LSW in ``onset``).
- **A stop.** One run of pulse_lo at tt stopped at the ANOD edge with "timestep too small" at
  node vddlb, the signature of the entry Newton attempts that run off. It ran before the LSW
  change, with a co-simulation build older than the sequencer's reset DISCHARGE, so its steps
  were those of neither the earlier nor the later runs.

Stops at the command edges, and a guard at every one
----------------------------------------------------

With the revised onset, ``signoff sim signoff/camtide.toml pulse_hi pulse_lo --corner tt
--samples 16 --seed 17`` at de5fe5f, the draw that had stopped sample 1 of both benches at
4.736 us on the earlier onset, ran 30 of its 32 samples to their end. Sample 8 of pulse_hi
stopped at 55.5027 us, 2.7 ns into the 5 ns ramp of the CATH bridge, naming vddlb, and sample 15
of pulse_lo at 175.503 us in the ANOD ramp, naming pd. The statistic of the samples that ran was
-0.085% (high range, 15 samples) and -0.021% (low range, 15 samples) for the nominal pulse.

Why the attempt runs off and why ngspice never recovers were read in ngspice's own source.
The PSP model of the kit has no Newton voltage limiting, so an attempted step that spans a kit
buffer switching inside a bridge ramp moves its gates by tens of volts on the first iterate and
ends in NaN. ngspice then cuts the step by 8 and tries again, but its OSDI interface evaluates
every device at the previous Newton iterate, and the failed attempt's iterate is not replaced by
the last accepted solution before the retry; ngspice's built-in device models start a retry from
their own predicted state instead. Every retry of a PSP circuit therefore starts from the NaN,
and the step shrinks to 2.5e-19 s. Neither the kit's model nor ngspice is the project's to
change, so the cure is that no step spans the switching.

Attempts on copies of the stopped sample 8, each cut at 60 us, with the stop at 55.5027 us
reproduced first:

- Bridges of 0.1 ns and of 1 ns in place of 5 ns: both stopped at 55.501 us, naming vddlb.
- A Newton limit of 10 and of 25 iterations a time point (``itl4``): both stopped at the same
  point with the same count.
- Breakpoints every 0.25 ns from 55.500 to 55.520 us, from a source that drives only its own
  resistor, as at the reset release before: the run passed the edge (14,893 iterations to 60 us).

The stimulus now builds that guard from the sequencer's outputs, so it covers every command
edge of any pulse and no time is written in the deck: each output and its copy 0.25 ns later
feed an exclusive OR, their OR starts a pulse down a chain of 24 delays of 0.25 ns, and the
bridge of each stage drives a resistor, which puts a breakpoint every 0.25 ns through the first
6 ns of every edge. It replaces the literal guard at the reset release. Sample 8 with it ran to
its end (35,124 iterations). Internal edges that no command starts, such as VDDLOK rising in the
supply ramp, are not covered by it.

They still stop runs. The local sign-off run of a36cf2e ran all 32 samples of the default draw
to their end, but the clean-clone run of .ci/run at 841192c, whose only change in a pulse was an
inverter of the anodic hold, stopped sample 3 of both benches at 5.093 us, naming vddlb, and
the one at 359c906 stopped the nominal pulse_hi and pulse_lo at tt at 4.93 us, naming e1. Both
times lie in the supply ramp, where VDDLOK rises about 3 us after VDDL and the VDDL detector's
Schmitt trigger snaps; nothing is commanded there and the electrodes float. The stop follows the
step history, which every change of the netlist moves, so it comes and goes with unrelated
edits. A guard through the whole window in which VDDLOK can rise (about 1.5 us over the corners
and the mismatch samples) at 0.25 ns would cost about 6,000 time points a pulse, half as many
again as the 11,000 of a whole pulse, and was not built. Rows mismatch_hi and mismatch_lo stand in
signoff/pending with reasons that start with 'tool:', with the statistic of the 15 samples that
ran in the run of 841192c: -0.100 to -0.074% in high range and -0.098 to +0.043% in low range.

Further draws on this version's netlist (629299e), ``signoff sim signoff/camtide.toml pulse_hi
pulse_lo --corner tt --samples 16 --seed N``, once each:

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Seed
     - Samples finished
     - High range, mean and 3 sigma
     - Low range, mean and 3 sigma
   * - default (clean-clone run)
     - 15 of 16 in each range; sample 3 stops at 5.093 us
     - -0.100 to -0.074% (15 samples)
     - -0.098 to +0.043% (15 samples)
   * - 17
     - 16 of 16 in each range
     - -0.096 to -0.073%
     - -0.090 to +0.050%
   * - 2
     - 16 of 16 in each range
     - -0.096 to -0.074%
     - -0.076 to +0.039%
   * - 3
     - 16 of 16 in each range
     - -0.099 to -0.070%
     - -0.070 to +0.038%

Of the 128 samples of the four draws, the two of the default draw's sample 3 stopped, both in the
supply ramp.


Safety benches of the revised onset
-----------------------------------

The four safety benches met every row on the revised onset at tt (``signoff sim
signoff/camtide.toml interlock supply_order vddl_loss anod_to_discharge --corner tt`` at
818f966), except that the case of anod_to_discharge without SETTLE stopped at 20.0015 us, 1.5 ns
into its 5 ns ANOD ramp, naming vddlb. Its sources now carry step guards through each command
edge, as the pulse stimulus does, and it met its three rows.

Two states are new: the precharge and the cathodic high side held through the interphase. Deck
held_to_discharge reaches both and then asserts DIS, in the precharge with CATH falling, in the
interphase with PD low, and in the interphase with PD rising on the same edge. On the first cut,
whose held latch opened on DIS alone, the interphase case drove 309.8 pC against 50 pC at tt.
DISEN senses the onset's outputs, so it rose 2 ns after DIS, while E2's gate was still rising
from 0 V on its 5 uA pull-up. The discharge switches pulled E1 down while E2 was still held,
E2's fall stalled its own gate at about 1.85 V through its Miller capacitor, and up to 1.96 mA
crossed the tissue. A slower discharge gate (a weak pull-down on its driver's input with
0.34 pF) cured it with 0.05 to 0.1 us to spare and raised anod_to_discharge's charge to 24 to
36 pC, and a pull-up four times longer raised it to 35 to 39 pC; neither was adopted. The latch
now opens only at the anodic handover or in power-down. DIS alone then leaves DISEN low, because
a high side is still closed, and in power-down the wide pull-up opens the gate within
nanoseconds, well ahead of the discharge switches' 0.5 us gate. ``signoff sim
signoff/camtide.toml held_to_discharge anod_to_discharge --corner tt`` at 348a23d: 0.75, 0.33
and 1.68 mA of supply peak and 0, 0 and 7.9 pC for the three cases.

Deck vddl_loss_next drops VDDL 99 us into a cathodic phase, which leaves the most charge on the
double layer (-290 mV at tt, -371 mV at ff_hot), brings it back 20 us later and then plays what
the sequencer does after its reset: 2.5 ms of DISCHARGE, PREDISCHARGE, WAKE and a cathodic
phase, cut 3 us in. ``signoff sim signoff/camtide.toml vddl_loss_next --corner
tt,ss_cold,ff_hot`` at 348a23d: 1.7 to 2.6 mV left on the double layer at the next CATH, and a
lead charge of 4.7 to 5.5 pC against 0.5 pC in a pulse after a normal discharge. Its runs take
about 30,000 Newton iterations a corner: the quiet discharge runs at a 20 us maximum step, and
both the guards at its edges and a 0.2 us window at VDDLOK's return are needed, since without
them runs stopped at the CATH edge (11.0015 us) and at VDDLOK's return (137.10 us).

The cathodic command now closes E1's low switch at once, on E1 floating near VSS, and the
switch's gate lifts E1 by 64 mV through its overlap capacitance: 71 uA flows through the tissue
in the anodic direction for about 10 ns at tt, 0.6 pC, which the lead-charge rows count.

Model of the revised onset
--------------------------

The model bench's fit of the high-range onset failed on the revised onset ("the onset has no
plateau of the first unit"), because the first step that reaches the tissue is the first unit
and segment 1 together, 0.40 of the current, and the next two steps follow 0.2 to 0.3 us apart.
The fit now reads the share where the onset is flattest after its first rise, and the model's
first step takes it (0.395 to 0.397 at every corner). Its wake-up fit read a 1 ns spike of the
DAC current at the handover and gave 0.99 us at tt; it now reads before the first command
(0.12 to 0.14 us).

The bench's onset run now carries a low-range cathodic phase ahead of the high-range one, so
the low-range onset is fitted at every corner. The low-range phase runs first, because after
the high-range phase E1's precharge drives about 35% of the low-range current backwards
through the tissue for 0.85 us. The run went from about 15,100 to 22,660 Newton iterations at
tt, the low-range phase costing about what the high-range one does. In the local sign-off run
of a36cf2e the model's charge was within -0.047 to +0.073% of the transistors' at every corner.

Sign-off work of the revised onset
----------------------------------

The local sign-off run of a36cf2e (``make test``, 2026-12-22, 8 cores shared with other
simulations) ended SIGNOFF PASS on both configurations, 48 of 48 rows and 3 of 3 faults of
signoff/camtide.toml. ``make newton`` counted 94 transistor runs with 2,603,874 iterations,
2,736,218 weighted, against the architecture's budget of 2.6 million after the onset revision.
By bench, weighted: the 32 mismatch samples 1,297,711, the other pulse_hi and pulse_lo runs
516,194, the model bench's transistor pulses 203,521 (and 41,379 for its planted fault), the
six code-1 pulses 235,697, the safety benches and powerdown 302,542 and the rest about 140,000. A pulse run
evaluates 612 MOS instead of 573 (the bridge's starved pull-ups and power-down inverters, the
onset's precharge, handover and hold logic) and takes 34,841 iterations at tt for pulse_hi,
about 1,000 of them in the guards at the command edges. The safety benches held_to_discharge
and vddl_loss_next joined the configuration after that run and add about 0.17 million. The
budget is therefore not met; signoff/pending holds it (signoff_work) with the figure.

The clean-clone run of .ci/run at 629299e (2026-12-22, 8 cores, nothing else running for most of
it) took 24 min 7 s; ``make test`` took 1,443 s wall and 9,365 s of user CPU, so a machine of two
cores needs about 80 minutes of it. ``make newton`` counted 98 transistor runs with 2,713,472
iterations, 2,855,268 weighted, with both new safety benches in, and pulse_hi at tt took 35,116
iterations.

Crossings of the revised onset
------------------------------

``make crossings`` ran again with the bridge and onset testbenches rewritten for the revised
onset (doc/crossings.txt, 2026-12-22, the circuit of 6728c14): all 36 runs finished, and the
blocks whose netlists did not change gave the figures of the earlier record. The figures of the
changed blocks and of pulse_hi:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss, 0 C, 3.0 V
     - ff, 70 C, 3.0 V
     - ss, bcs, 70 C, 3.0 V
     - ff, wcs, 0 C, 3.6 V
   * - Bridge on-resistance, PMOS and NMOS (Ohm; budget 45 and 35)
     - 35.0, 21.5
     - 26.1, 24.0
     - 39.6, 28.0
     - 22.6, 18.6
   * - Precharge rise of an electrode, 10% to 90% (us)
     - 0.129
     - 0.110
     - 0.110
     - 0.153
   * - High-side gate release on its 5 uA pull-up (us)
     - 0.38
     - 0.37
     - 0.35
     - 0.48
   * - Anodic catch ahead of the release (us)
     - 0.071
     - 0.106
     - 0.069
     - 0.193
   * - Onset, SEG0 and SEG3 after the command (us)
     - 1.09, 2.00
     - 0.59, 1.08
     - 0.60, 1.10
     - 1.20, 2.24
   * - pulse_hi wake-up (us)
     - 5.16
     - 4.27
     - 4.35
     - 5.32
   * - pulse_hi overshoot, larger phase (%)
     - 0.056
     - 0.110
     - 0.118
     - 0.345

pulse_hi kept its charge (120 to 186 nC) and full-scale error (-0.05 to +0.56%) at every
crossing, and its electrodes within -14.3 mV and VDD + 16.7 mV. The catch lead grows at 3.6 V,
where the released gate has further to go.

One case failed: with CATHH and ANODH rising together, fast MOS at 0 C and 3.6 V, both enables
reached VDD for about 0.4 ns before the inverters of the opposite commands caught up, GO carried a
2.2 V glitch, and the glitch set the held latch, so HIGHC stayed closed after both commands fell.
The same run at the locked corner ff_cold did it too, tt, ff_hot and the other crossings did not.
Nothing else closed, so no current flowed and the interlock bench, which judges the electrode
current, could not see it; the latch opens at the next anodic handover or in power-down. We
tried setting the latch from GO filtered by about 50 ns (a cell of one reference unit into
0.1 pF), with the precharge driving HIGHC through its own term, as it drives HIGHA. A first cure that set the latch at the cathodic handover instead left the precharge
unlatched, so DIS with CATH falling 0.4 us into a precharge opened both high sides on their slow
pull-ups while DISEN rose, and held_to_discharge's supply peak went from 0.75 mA to 4.41 mA; with
the filter it is 1.77 mA (``signoff sim signoff/camtide.toml held_to_discharge interlock --corner
tt`` at 359c906, every row met). In the clean-clone run of .ci/run at 359c906, though, ngspice
stopped the nominal pulse_hi and pulse_lo at tt at 4.93 us in the supply ramp, where VDDLOK
rises and nothing is commanded, with "timestep too small" naming e1, the stop of entry Stops at
the command edges, and a guard at every one, which no command edge's guard reaches. The filter
is therefore not in this version, the onset is that of 841192c, and the glitch stands in
signoff/pending (held_latch_glitch).

The onset testbench was then changed for the latch that opens in power-down and not on DIS: DIS
alone in the held interphase must leave HIGHC closed and DISEN low, and a PD pulse then opens
HIGHC before both commands rise. ``signoff sim benches/blocks/crossings.toml onset --corner
ff_wcs_cold_3v6,ss_cold_3v0`` with the filtered latch: HIGHC stays at 3.60 V and DISEN below
0.1 mV under DIS alone, PD opens HIGHC in 0.5 to 0.6 ns, and with both commands no output is
latched; HIGHC and HIGHA show a glitch of at most 1.66 V for under a nanosecond, far too short
for the 5 uA gate drivers to move a bridge gate. With the latch of this version the same bench
keeps the DIS-alone and PD figures, and with both commands HIGHC latches at ff_wcs_cold_3v6 as
above. doc/crossings.txt keeps the earlier run of the onset bench.
