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
