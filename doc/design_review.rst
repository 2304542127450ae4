Design review of the plan
=========================

The plan was read before any design work by reviewers who had only the specification and the
plan. Each reading worked concrete cases through it and reported only faults that it could
show. The figures below were computed by hand from the kit's model files, nothing was
simulated for the review itself. The plan was changed for every fault, and each fault is
covered by a run or a test of this project.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cathodic onset at tt, high range, code 10, after discharge left both electrodes at 0 V.
       With the diagonal closed before the sink, E2 jumps to VDD within nanoseconds and the
       6 pF on E1 and SNK charges through the 1 kOhm: 2.7 to 3.3 mA peak against 1.5 mA.
     - high
     - Onset order: low side with SEG0, then the high side through a current-starved gate
       driver with a Miller capacitor (the high electrode rises over about 2 us), then
       segments 1 to 3 one delay apart.
     - Row overshoot (bench pulse_hi, every corner); pulse_lo prints its overshoot too.
       ``make fine-step`` repeats pulse_hi at tt with a ten times finer maximum step.
   * - 2
     - DISCHARGE asserts PD and DIS together, and a power-down reset of every onset output
       would keep DISEN low, so the electrodes are never shorted.
     - high
     - DISEN is static logic outside the power-down reset of ``onset``.
     - pulse_hi and pulse_lo print the electrode and double-layer voltages 30 us into
       discharge (v_e1_discharge_mv, v_e2_discharge_mv, vdl_discharge_mv). The model that
       carries this into row double_layer is not built yet.
   * - 3
     - ANODIC to DISCHARGE on one clock edge: DISEN rises while MPA is still closed, and MPA
       with the E1 discharge switch joins VDD to VSS.
     - high
     - SETTLE state (2 cycles) in ``rtl/seq.sv``; DISEN rises only when all four bridge
       outputs of ``onset`` are low.
     - Safety deck anod_to_discharge (with and without SETTLE); pulse_hi prints
       idd_peak_cath_off_ma, idd_peak_anod_off_ma and idd_peak_discharge_ma.
   * - 4
     - VDD up before VDDL, or VDDL lost in mid-phase: the cross-coupled shifters hold a
       random or stale state, which can close a diagonal and run the sink.
     - high
     - ``vddl_det`` holds PDH asserted while VDDL is low (PDH = PD or not VDDLOK), and
       ``onset`` needs VDDLOK for any diagonal.
     - Safety decks supply_order (VDDL at 0 V and 0.6 V, every shifter forced into both
       states, at tt, ss_cold and ff_hot) and vddl_loss (VDDL stepped to 0 V in mid-phase, at
       tt, ss_cold and ff_hot). The cases that ngspice could not finish are listed misses in
       signoff/pending.
   * - 5
     - Row fullscale_hi at ff_hot and 3.0 V: a strong-inversion constant-gm reference puts
       full scale at 2.2 mA, the sink leaves saturation and the error reaches -7% to -20%.
     - high
     - Reference pair in weak inversion (K = 8); bridge switches sized for 1.9 mA at 3.0 V
       (MPx at most 45 Ohm, MNx at most 35 Ohm, sink compliance 0.45 V).
     - Row fullscale_hi (3.0 V, every corner); row phase_charge; bench startup prints the
       reference current at every corner.
   * - 6
     - Anodic onset at ff_hot, 3.6 V: with the high side closed before the sink, E2 floats to
       about 4.0 V and forward-biases MPB's drain junction.
     - medium
     - Covered by the onset order of fault 1.
     - pulse_hi prints the highest electrode voltage of each phase (v_high_cath_v,
       v_high_anod_v) at every corner.
   * - 7
     - The full-scale error was defined against ten times the DAC current in both ranges, so
       a perfect low-range pulse reads -90%.
     - low
     - The error is taken against the range's own ratio (10 or 1).
     - tests/test_pulse_figures.py (test_low_range_ratio_is_one checks both ratios on one
       waveform).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VDD up with VDDL at 0 V leaves a shifter latched at CATHH = 1. If VDDLOK rises at
       about 0.8 V while the shifters only switch at 0.95 V, the interlock sees a valid
       cathodic command and current flows until the shifters catch up.
     - high
     - The rising threshold of ``vddl_det`` is placed above the VDDL at which every shifter
       switches, at each corner, and below 1.08 V.
     - Safety deck supply_order starts from shifters forced to CATHH = 1 and PD's shifter at
       0, and ramps VDDL up over 1 ms at tt, ss_cold and ff_hot.
   * - 2
     - Phase lengths were live inputs: a host write during INTERPHASE gives the anodic phase
       another length than the cathodic one, a legal configuration with 100% mismatch.
     - high
     - ``rtl/seq.sv`` latches every length with AMP and RANGE when a pulse starts, and one
       latched length serves both phases.
     - The sequencer's self-checking testbench, which changes the lengths in each state, is
       not built yet and is listed in signoff/pending.
   * - 3
     - No run connected the sequencer to the transistors: AMP latched on the last WAKE edge
       would start the DAC together with the onset.
     - medium
     - AMP, RANGE and the lengths are latched when a pulse starts (on entry to WAKE in the
       first cut, to PREDISCHARGE since the third review), and the thermometer outputs rise
       with PD falling, 3 us before CATH.
     - pulse_hi and pulse_lo drive the IP from ``rtl/seq.sv`` through ngspice's d_cosim
       (Icarus) and kit 1.2 V buffers.

Review of the first cut
-----------------------

The first cut was read whole: every block netlist, the pulse bench and its measurement script,
the sequencer RTL, the sign-off configuration and pending list, and the safety runner, with
the waveforms of pulse_hi at tt, ss_cold and ff_hot and ngspice's counts of pulse_hi at tt.
The repairs below were then made, each with the run or row that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - A pulse costs 31,233 Newton iterations, and the sign-off makes about sixty of them,
       with the drawn core and the model still to come on a machine that may have two cores.
     - high
     - The clock moved into the co-simulation wrapper, which changed no count. Standard
       truncation control halves nothing safely, because the kit's MOS model then lets a
       Newton attempt run off to NaN. The cost is not halved and stands in signoff/pending.
     - ngspice's counts, printed by every pulse run (``rusage all``); the attempts in
       doc/design_notes.rst under CPU time of a pulse; the stage times printed by .ci/run.
   * - 9
     - The safety decks are judged by a runner and judge of the project's own, which also
       parses the pending list.
     - medium
     - Each deck is a bench of signoff/camtide.toml that prints its own figures, with rows of
       the project's own on every case and bound of the old runner. The runner and its tests
       are gone.
     - Rows interlock_*, supply_order_*, vddl_loss_* and anod_to_discharge_* of
       signoff/camtide.toml.
   * - 10
     - supply_order stops at tt when VDDLOK rises on the VDDL ramp, and vddl_loss at ss_cold
       during its supply ramp, so six cases are never judged.
     - high
     - Both stops, and two met later, are a Newton attempt of the kit's MOS model running off
       to NaN inside a long step. The decks run with the pulse benches' truncation
       tolerance, a maximum step of 10 ns (vddl_loss, anod_to_discharge) or 50 ns (interlock,
       supply_order; 100 ns on the 1 ms ramp), and a logic rail with 2 Ohm and 20 pF.
     - The same rows at tt, ss_cold and ff_hot.
   * - 11
     - Low range overshoots by about 10% in each phase (the high-side ramp charges the low
       side through the tissue on top of 150 uA), and the first phase after power-up by 18% at
       tt and 42% at ss_cold (the electrodes float near 1.4 V and E1 dumps into SNK).
     - high
     - A PREDISCHARGE state discharges the electrodes before every pulse, and ``onset`` makes
       a ramp bias for the high-side drivers that drops from 5 uA to 1.25 uA in low range.
     - Row overshoot_lo of the project's own (pulse_lo.overshoot_pct, 0 to 10%, every corner);
       row wakeup still holds in high range.
   * - 12
     - The SENSE node of ``vddl_det`` swings several volts below VSS when VDDL drops.
     - medium
     - The junction is simulated but sits behind the model card's 444 kOhm, and the charge
       comes from the channel of the long pull-up. Its gate is now fed through 0.3 MOhm of
       rppd, and SENSE stays above -0.33 V.
     - Block testbench of ``vddl_det`` (sense_min_v); vddl_loss prints sense_min_v at its
       three corners.
   * - 13
     - idac, sink, onset and hbridge repeat the same reasons beside every copy of a unit.
     - low
     - Each reason is given once, at the first copy or above the group.
     - The netlists in ip/.
   * - 14
     - The blocks were run only at the locked corners, which pair slow MOS with worst-case
       passives at 3.0 V and fast MOS with best-case passives at 3.6 V.
     - medium
     - Each block testbench runs at slow and cold, fast and hot at 3.0 V, slow MOS with
       best-case passives and fast MOS with worst-case passives.
     - ``make crossings`` and its record doc/crossings.txt.

Noted and left, as in the first cut: the high electrode is pushed 0.2 to 0.25 V above VDD for a
few hundred nanoseconds when the high side opens, and it dips below VSS between the low-side
close and the high-side ramp of the anodic onset. The first cut's CATH command reached the pin
9.2 ns late at tt through the co-simulation's handling of a step that spans a clock edge, which
moves the charge of a phase by about 14 pC between runs of different steps.

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The sign-off's simulator work puts CI at the edge of its 120 minutes: 2.23 million
       transistor-level Newton iterations in 134 runs, 62% of them in the whole-circuit
       pulses, which spend most of their points in bursts at the command edges.
     - high
     - Repaired. The whole circuit simulates the drawn core with each device's fingers as
       one instance and its shorted dummies dropped: 573 MOS in a pulse run instead of 1,124,
       and about 2.2 times less CPU time a pulse at the same iterations; signoff/core.toml
       simulates the same netlist. The slow corners at 3.0 V are no longer simulated twice,
       and the planted model fault fails a row at tt alone, so its run simulates the model
       bench once instead of five times. In the clean-clone run of fe91364 the weighted sum
       is 2,207,079 (88 runs), 48.2% of the 4.58 million that the review's run weighs by the
       same measure (estimated from its shares). The iterations themselves are not cut
       (2.27 million against 2.23 million): the step in every burst is set inside the IP, a
       looser tolerance stops runs, and a start from the operating point saved 2% (Design
       notes, Fingers of the extracted core, and Sign-off work).
     - The Newton sum that make test prints last (scripts/newton_sum.py over both sign-off
       runs); tests of scripts/reduce_extracted.py; row model_charge_tt; items signoff_work
       and pulse_cost of signoff/pending, which hold the architecture's budget and the
       aim of a pulse.
   * - 14
     - Samples of the mismatch runs stop with "timestep too small" at the reset release or
       at the CATH edge, always naming a node of the kit's 1.2 V buffers, so rows
       mismatch_hi and mismatch_lo are not signed off.
     - high
     - Repaired. With the core's fingers merged every stop of three seeds came at 9.513 us,
       where the buffers switch inside the bridges' 5 ns ramps as the sequencer leaves reset
       and a step of about 1.7 ns spans that switching. With the revised onset the same stop
       came at the CATH and ANOD edges, so the pulse stimulus now puts a breakpoint every
       0.25 ns through the first 6 ns of every command edge, built from the sequencer's outputs
       (Design notes, Stops at the command edges, and a guard at every one). Three earlier cures (a logic block's rail and pin loads, breakpoints at the
       command edge of single samples, an RC before each buffer) moved the stops and are
       recorded (Design notes, Mismatch samples that stop).
     - Rows mismatch_hi and mismatch_lo in the sign-off, all 16 samples of each; two further
       seeds of both rows, recorded in the design notes.
   * - 15
     - The high electrode reaches VDD + 0.23 V when the high side opens, and the low electrode
       -0.30 V at the anodic onset (tt), forward-biasing junctions of the electrode net.
     - medium
     - Repaired by the onset from the phase's own voltages: both electrodes are precharged to
       VDD, every high side opens through a 5 uA starved pull-up while the sink holds its
       electrode, and the cathodic high side stays closed through the interphase. The lowest
       electrode voltage is -14.45 mV and the largest excursion above VDD 16.67 mV (local
       sign-off run of a36cf2e). The planted fault shifter_outputs_swapped ran to its end and
       was caught there (Design notes, The onset from the phase's own voltages).
     - Rows rail_low_hi, rail_high_hi, rail_low_lo and rail_high_lo, every corner.
   * - 16
     - Every anodic onset carries a pulse of 58 to 90 uA for 150 ns (0.47 of full scale in low
       range).
     - medium
     - Repaired by the same onset: the anodic phase starts with E2 held at VDD and E1 floating
       a double-layer voltage below it, and hands E2 to the sink while E1's high side closes,
       so no electrode swings before the first unit. The charge ahead of the first unit is
       0.52 to 5.17 pC in either range (local sign-off run of a36cf2e).
     - Rows lead_charge_hi and lead_charge_lo, every corner.
   * - 17
     - The DAC's INL and DNL were shown for nominal devices only, under 0.003 LSB, which says
       nothing about a unit array whose accuracy is its matching.
     - medium
     - The drawn core's transfer is solved for 16 mismatch samples at tt. The worst sample
       and the 3-sigma INL and DNL are given in the datasheet, at most 0.042 and 0.050 LSB
       (``make dac-curve`` at fe91364).
     - ``make dac-curve`` (dac_transfer of signoff/core.toml, ``--samples 16``) and
       doc/dac_transfer.png; tests of scripts/dac_linearity.py.
   * - 18
     - Two runs of the sequencer's flow with the same settings and seed routed different
       layouts (hold slack 0.145 ns against 0.097 ns).
     - low
     - The flow repeats exactly: two runs into separate folders wrote identical databases
       at every stage. The 0.145 ns came from an earlier rtl/seq.sv, before the change that
       starts a pulse from the last DISCHARGE cycle.
     - Two runs of flow/run.sh (Design notes, Sequencer flow); row flow_hold.
   * - 23
     - The model's low-range onset is not fitted at each corner; its defaults come from
       pulse_lo at tt.
     - low
     - Repaired. Without the slow low-range ramp, the low-range phase of the onset block run
       costs about what the high-range one does, and the bench fits the low-range onset at
       every corner (Design notes, Model of the revised onset).
     - Rows model_charge and double_layer; tests of scripts/model_fit.py.
   * - 24
     - The specification's onset and wake-up limits speak of every pulse, but only full
       scale was run. At code 1 in low range the overshoot is 23.5%, and at low-range full
       scale the wake-up is 14.7 us at tt and 17.7 us at ss_cold.
     - high
     - Repaired by the onset from the phase's own voltages, which charges no pad through the
       tissue and has no slow ramp. ``make codes`` at de5fe5f (doc/codes.txt, all 30 pulses
       finished) keeps the overshoot within 4.1%, the wake-up within 5.2 us and the nominal
       charge mismatch within 0.11% at every code, range and corner of the sweep.
     - Rows wakeup_lo, overshoot_code1_lo, overshoot_code1_hi, wakeup_code1_lo and
       wakeup_code1_hi; the record of ``make codes``.
   * - 25
     - The README's fine-step figures predate the pulse stimulus that the benches use now.
     - low
     - ``make fine-step`` was run again on the pulse decks and the merged netlist of this
       version, and the README gives its figures beside those of the normal step. The other
       figures of the README and the datasheet name the clean-clone run of 15f53ce, or their
       own run.
     - ``make fine-step``; the README.
   * - 31
     - Low range, code 1, tt, mismatch samples: the precharge's high sides lift the
       electrodes at different rates and the overshoot fails 10%.
     - low
     - None, since no specification row binds there. The documents say nominal devices.
     - Item code1_mismatch_lo of signoff/pending.

Review of the onset at every code
---------------------------------

The revised onset of the plan was read by hand against the specification, the whole plan, the
built onset, bridge and discharge netlists and the code sweep, nothing simulated. The plan was
fixed for each finding, and the built design follows the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Two channels at tt, full scale: B keeps its cathodic high side closed through its
       interphase and A's CATH rises. A channel interlock that counts only closed or closing
       diagonals lets A pulse, and A's sink draws about 0.6 mA through E2B, about 61 nC in A's
       phase.
     - high
     - The plan's ANYPHASE line is driven by any closed or closing bridge switch, a held high
       side and a precharge included. One channel is built so far; the held high side is the
       HELD latch of ``onset``, whose state a second channel's interlock will read.
     - The cross-channel safety bench of the second channel, with the other channel in its
       interphase (not built yet, item second_channel of signoff/pending).
   * - 27
     - Low range, any code, tt: a precharge that delays only the cathodic first unit makes the
       cathodic phase about 1 us shorter than the anodic one, -1.0% at every code and about
       -1.5% at ss_cold.
     - medium
     - Both phases wait out the same delay cell (PRE of ``onset``) from their command to their
       first unit: the precharge in the cathodic phase, an idle wait under the held high side in
       the anodic one.
     - The nominal charge mismatch of ``make codes`` at every code (doc/codes.txt) and rows
       mismatch_hi and mismatch_lo.
   * - 28
     - Active loop at ff_hot, code 10: without the slow ramp a 10 us correction moves 1.7 to
       1.9 nC, and with a 3 mV comparator offset the loop can stop 6.4 to 6.8 mV from zero.
     - medium
     - The plan's corrections last about 7.5 us, and their count limit is sized at ss_cold.
     - Row active_residual of the active discharge loop (not built yet, item active_loop of
       signoff/pending).
   * - 29
     - ff_hot, full scale: VDDL lost at the end of the cathodic phase leaves about 0.38 V on the
       double layer, and the next pulse's precharge closes both high sides across it, about
       330 uA through the tissue for 1 us.
     - medium
     - ``rtl/seq.sv`` runs one whole DISCHARGE after reset, before its first PREDISCHARGE.
     - The sequencer's self-checking testbench (row sequencer_bench), which counts every reset
       followed by its DISCHARGE and its length; row vddl_loss_next_lead, the lead charge of the
       next pulse after a VDDL loss (4.7 to 5.5 pC at tt, ss_cold and ff_hot).
   * - 30
     - Low range, code 1, tt: a high side that opens through a fast pull-up at a handover kicks
       about 6 pC of Miller charge into an electrode whose partner is pinned, VDD + 0.45 V and
       0.45 mA backwards through the tissue for about 20 ns.
     - medium
     - Every high side opens through a 5 uA current-starved pull-up from the reference, below
       the smallest first unit (12 uA at ss_cold), at handovers and turn-offs. The wide
       pull-up of ``hbridge`` acts in power-down alone, and the Miller capacitors are 0.22 pF.
     - Rows rail_low_hi, rail_high_hi, rail_low_lo and rail_high_lo at every corner, and rows
       overshoot_code1_lo and overshoot_code1_hi at tt, ss_cold and ff_hot.
