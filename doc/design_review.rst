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
