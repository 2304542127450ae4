Camtide biphasic current stimulator
===================================

Camtide is a biphasic, charge-balanced current stimulator IP for an implantable closed-loop
neuromodulation chip on IHP SG13G2. It drives up to 1.5 mA between two electrodes from a
single 3.0 to 3.6 V supply, with its phases commanded by 1.2 V logic. The substrate is grounded
and there is no negative rail, so one current sink under an H-bridge reverses the current
between the electrodes. Both phases use the same sink, DAC code and turn-on sequence, so the
charge balance does not rest on two matched sources. The stimulator sleeps between pulses,
wakes from power-down for each one and starts every phase without a current spike.

Features
--------

- 1.5 mA full scale into 1 kOhm, ten thermometer-coded DAC units, two ranges (ratio 10 and 1)
- Peak-reduced turn-on from the phase's own voltages: both electrodes are precharged to VDD, the
  low electrode is handed from its own high side to the first sink unit, and the other nine
  units follow in three steps
- Electrodes within 50 mV of the rails at every edge, and at most 30 pC through the tissue ahead
  of the first unit
- Passive discharge of both electrodes after each pulse, electrodes at high impedance in sleep
- Wake-up from power-down within 10 us in either range and at every code, reference start-up
  included
- Safe with any state of the logic inputs and with the 1.2 V supply absent, low or lost
- Pulse sequencer in synthesisable SystemVerilog with a 1 MHz clock, every length programmable
- Behavioural Verilog-A model fitted from block simulations at each corner
- No feedback amplifier: the currents are set by an open-loop mirror chain from a constant-gm
  reference, so there is no loop whose stability must be shown

Block diagram
-------------

::

   1.2 V logic              VDD domain (sg13_hv)
   seq.sv --PD,CATH,ANOD,--> lvl_shift x15 --> onset (delay cells, interlock) --LOWC,HIGHC,LOWA,HIGHA--> hbridge --E1,E2--> electrode
            DIS,RANGE,T[9:0]     vddl_det --VDDLOK--^   |  SEG[3:0], NRAMP  DISEN --> discharge        ^ SNK
                                                        v                                            |
                                   cgm_ref --PBIAS,NBIAS--> idac --IOUT--> sink ---------------------+

The DAC, sink and bridge form one common-centroid core, drawn in KLayout from the kit's
devices. The other blocks are hand-written SPICE subcircuits.

.. image:: core_layout.png
   :width: 600

The core, 250 by 132.8 um (written by ``make layout-png`` from build/gds/core.gds).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V. Feeds the bridge's high side, the reference, the shifters and the logic of
       the onset block
   * - VDAC
     - supply
     - Supply of the DAC units alone, at VDD. Its current is the DAC current
   * - VDDL
     - supply
     - 1.2 V logic supply of the input shifters, sensed by the VDDL detector
   * - VSS
     - ground
     - Ground and substrate
   * - PD
     - input, 1.2 V
     - Power-down, high in sleep and discharge
   * - CATH, ANOD
     - input, 1.2 V
     - Cathodic and anodic phase commands. A diagonal closes only when exactly one is high
   * - DIS
     - input, 1.2 V
     - Closes both discharge switches once all four bridge gates are open
   * - RANGE
     - input, 1.2 V
     - High range (ratio 10) when high, low range (ratio 1) when low
   * - T0 to T9
     - input, 1.2 V
     - Thermometer code of the DAC, 0 to 10 units
   * - E1, E2
     - analog
     - Electrodes. The cathodic phase drives current out of the tissue into E1

The sequencer (rtl/seq.sv) drives PD, CATH, ANOD, DIS, RANGE and T from its configuration:

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Port
     - Width
     - Function
   * - clk, rst_n
     - 1
     - 1 MHz clock and asynchronous reset, active low (enters SLEEP with PD high)
   * - en
     - 1
     - Starts a pulse at each period while high
   * - amp
     - 4
     - Code, 0 to 10
   * - range_sel
     - 1
     - Range
   * - predischarge_cycles, wake_cycles, phase_cycles, gap_cycles, settle_cycles,
       discharge_cycles, period_cycles
     - 4, 8, 10, 8, 4, 13, 14
     - Lengths of the states in clock cycles; the phase length holds for both phases
   * - pd, cath, anod, dis, rng, therm
     - 1 to 10
     - To the IP's pins
   * - cfg_err
     - 1
     - High while the configuration is illegal (a zero length, a code above 10 or lengths
       longer than the period); no pulse starts then

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VDD, VDAC
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VDDL
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Electrode: tissue in series with the double layer, shunted by 25 kOhm
     -
     - 1 kOhm, 0.5 uF
     -
   * - Pad capacitance on each electrode
     -
     - 5 pF
     -

The five corners of every figure below are tt (3.3 V, 27 C), ss_cold and ss_hot (slow MOS,
worst-case passives, 3.0 V, 0 and 70 C) and ff_cold and ff_hot (fast MOS, best-case passives,
3.6 V, 0 and 70 C).

Electrical characteristics
--------------------------

Every figure below comes from the local sign-off run of 2026-12-22 at commit a36cf2e (``make
test``: ``signoff run`` on both configurations, SIGNOFF PASS), unless its row names another run. The range runs over the five corners unless the corner column says
otherwise. The source is E for the whole circuit with the drawn core simulated from its
extraction and every other block from its schematic, S for a schematic alone and M for the
model.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 16 6 8

   * - Parameter
     - Limit
     - Figure
     - Corners
     - Source
     - Row
   * - Charge of each phase, high-range full scale, typical
     - 135 to 165 nC
     - 147.23 to 147.36 nC
     - tt
     - E
     - phase_charge_typ
   * - Charge of each phase, high-range full scale
     - 75 to 225 nC
     - 120.43 to 188.14 nC
     - ss_cold to ff_hot
     - E
     - phase_charge
   * - High-range full-scale current against ten times the DAC current, at 3.0 V
     - within 3%
     - +0.015 to +0.304%
     - every corner at 3.0 V
     - E
     - fullscale_hi
   * - Cathodic-to-anodic charge mismatch, high-range full scale, mean and 3 sigma of 16 samples
     - within 4%
     - -0.098 to -0.075%
     - tt
     - E
     - mismatch_hi
   * - Cathodic-to-anodic charge mismatch, low-range full scale, mean and 3 sigma of 16 samples
     - within 4%
     - -0.097 to +0.048%
     - tt
     - E
     - mismatch_lo
   * - Wake-up from power-down to within 2% of the final current, reference start-up included
     - at most 10 us
     - 4.35 to 5.16 us
     - ff_hot to ss_cold
     - E
     - wakeup
   * - Onset overshoot, high-range full scale
     - 0 to 10%
     - 0.022 to 0.084%
     - every corner
     - E
     - overshoot
   * - Double-layer voltage at the end of discharge after 1000 pulses
     - within 10 mV
     - +0.016 to +0.025 mV
     - every corner
     - M
     - double_layer
   * - Quiescent overhead at high-range full scale, load current excluded
     - at most 400 uA
     - 180 uA
     - tt
     - E
     - overhead
   * - Model against transistors, charge of each phase
     - within 3%
     - -0.047 to +0.073%
     - every corner
     - M against E
     - model_charge
   * - Low-range full-scale current against the DAC current (stretch)
     - within 2%
     - +0.32 to +0.64%
     - every corner
     - E
     - fullscale_lo
   * - Power-down supply current (stretch)
     - below 0.5 uA
     - 0.049 uA
     - ff_hot
     - E
     - powerdown
   * - Reference current after a slow supply ramp and after power-down release
     - 1 to 30 uA
     - 4.09 to 6.34 uA
     - ss_cold to ff_hot
     - S
     - startup
   * - Onset overshoot, low-range full scale
     - 0 to 10%
     - 0.002 to 0.35%
     - every corner
     - E
     - overshoot_lo
   * - Wake-up from power-down to within 2% of the final current, low-range full scale
     - at most 10 us
     - 3.97 to 4.47 us
     - ff_hot to ss_cold
     - E
     - wakeup_lo
   * - Lowest electrode voltage in each phase, full scale, either range
     - at least -50 mV
     - -14.45 mV
     - ff_cold
     - E
     - rail_low_hi, rail_low_lo
   * - Excursion of either electrode above VDD in each phase, full scale, either range
     - at most 50 mV
     - 16.67 mV
     - ss_cold
     - E
     - rail_high_hi, rail_high_lo
   * - Charge through the tissue ahead of the first unit, each phase, high-range full scale
     - at most 30 pC
     - 0.52 to 5.17 pC
     - every corner
     - E
     - lead_charge_hi
   * - Charge through the tissue ahead of the first unit, each phase, low-range full scale
     - at most 30 pC
     - 2.05 to 5.13 pC
     - every corner
     - E
     - lead_charge_lo
   * - Onset overshoot at code 1, low range and high range, nominal devices
     - 0 to 10%
     - 0.002 to 0.28% and 3.35 to 4.07%
     - tt, ss_cold, ff_hot
     - E
     - overshoot_code1_lo, overshoot_code1_hi
   * - Wake-up at code 1, low range and high range, nominal devices
     - at most 10 us
     - 4.01 to 4.53 us and 4.35 to 5.16 us
     - tt, ss_cold, ff_hot
     - E
     - wakeup_code1_lo, wakeup_code1_hi
   * - Model against transistors, charge of each phase, typical corner alone (the row that the
       planted model fault must fail)
     - within 3%
     - -0.034 to +0.063%
     - tt
     - M against E
     - model_charge_tt
   * - Drawn core alone, high-range full-scale error at 3.0 V (``signoff run signoff/core.toml``)
     - within 3%
     - +0.02 to +0.30%
     - every corner at 3.0 V
     - E
     - core_fullscale
   * - Sequencer testbench around the model, failed checks
     - 0
     - 0 of 77,875 output comparisons and 26 held phase charges
     - RTL
     - M
     - sequencer_bench
   * - Sequencer outputs unknown after reset (Icarus)
     - 0
     - 0 of 16
     - RTL
     -
     - sequencer_reset
   * - Sequencer through the stock OpenROAD flow, DRC, antenna and routing violations
     - 0
     - 0
     - slow and fast Liberty
     -
     - flow_violations
   * - Worst setup slack, 1 MHz, 5% derate
     - at least 0
     - 792.95 ns
     - slow and fast Liberty
     - flow_setup
   * - Worst hold slack, 5% derate
     - at least 0
     - 0.091 ns
     - slow and fast Liberty
     -
     - flow_hold

The rows marked S in the specification (mismatch, wake-up and overhead) are held here on the
extracted core as well, because the whole circuit runs with it. The pulse stimulus holds
ngspice's steps short through the first 6 ns of every command edge, where one or two samples in
sixteen used to stop with a Newton attempt of the kit's MOS model ending in NaN, and every sample
of the run of a36cf2e ran to its end. In the clean-clone runs of this version's circuit, sample 3
of both benches stops in the supply ramp, where VDDLOK rises and no command edge's guard
reaches; its other 15 samples give -0.100 to -0.074% (high range) and -0.098 to +0.043% (low
range), and both rows stand in signoff/pending as faults of the simulator (design notes, Stops
at the command edges, and a guard at every one). The
power-down current includes about 5 nA that ngspice's 1 pS shunt on every node adds; the
circuit's own is about 42 nA at ff_hot.

The design has no feedback amplifier, so no loop's stability is shown. The constant-gm
reference is its one self-biased block. Bench startup shows its start-up at every corner, after
a 1 ms supply ramp and after a release from power-down (row startup, schematic reference), and
the planted fault startup_sense_latch, a start-up branch that lets go before the loop carries
current, fails that row. Every pulse also starts the reference from power-down (row wakeup).

Full scale follows the untrimmed reference, which is reported rather than bound:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Full scale (cathodic phase)
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - High range
     - 1.224 mA
     - 1.470 mA
     - 1.492 mA
     - 1.596 mA
     - 1.899 mA
   * - Against tt
     - -17.9%
     - -1.5%
     -
     - +6.9%
     - +27.3%
   * - Low range
     - 122.6 uA
     - 147.3 uA
     - 149.5 uA
     - 160.1 uA
     - 190.5 uA

The DAC's linearity, from one operating point a code of the drawn core with nominal devices
(``make dac-curve`` at fe91364, 2026-12-21, extracted core with its fingers merged, E):

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 20 20

   * - Corner
     - High-range full scale
     - Worst INL, DNL (LSB)
     - Low-range full scale
     - Worst INL, DNL (LSB)
   * - ss_cold
     - 1.2245 mA
     - 0.0018, 0.0008
     - 122.61 uA
     - 0.0032, 0.0015
   * - tt
     - 1.4924 mA
     - 0.0017, 0.0008
     - 149.53 uA
     - 0.0032, 0.0014
   * - ff_hot
     - 1.9000 mA
     - 0.0012, 0.0006
     - 190.47 uA
     - 0.0026, 0.0013

With device mismatch, the same bench at tt with 16 fixed-seed samples (``signoff sim
signoff/core.toml dac_transfer --corner tt --samples 16``, run by ``make dac-curve`` at fe91364,
2026-12-21, extracted core with its fingers merged, E) gives the figures below. Each sample is
fitted to its own end points, so the spread of full scale (1.445 to 1.548 mA in high range)
does not enter them. The 3-sigma figure is the largest over the codes of the mean
INL's magnitude plus three standard deviations of the samples, and likewise for DNL over the
steps.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Range
     - Worst INL (LSB)
     - INL, 3 sigma (LSB)
     - Worst DNL (LSB)
     - DNL, 3 sigma (LSB)
   * - High
     - 0.030 (sample 6)
     - 0.040
     - 0.014 (sample 9)
     - 0.022
   * - Low
     - 0.042 (sample 14)
     - 0.050
     - 0.015 (sample 5)
     - 0.027

The same bench on Magic's finger-by-finger netlist (2026-12-21, before the core's configuration
simulated the merged one) gave 0.018 and 0.027 LSB of INL and 0.013 and 0.021 LSB of DNL in high
range (worst sample, 3 sigma), and 0.026, 0.042, 0.018 and 0.025 LSB in low range. The kit draws
the threshold and mobility offsets of an instance with a deviation divided by the square root
of m times its area, so a merged device keeps the statistics of its fingers' sum; its width and
length offsets (3 nm each) are drawn once for all its fingers instead of once a finger, which
widens their expected spread. The draws also fall on other devices, since the netlist holds fewer
instances, and 16 samples give the 3-sigma figure to about a quarter of itself.

Pulse figures against code
--------------------------

The specification binds overshoot, wake-up and charge mismatch at full scale, and with nominal
devices the design holds them at every code. ``make codes`` runs one pulse at codes 1, 2, 3, 5
and 10 in both ranges at tt, ss_cold and ff_hot (benches pulse_code_lo and pulse_code_hi, the
pulse testbench with the code set by ``--at code=N``, E) and writes the record doc/codes.txt.
The record of 2026-12-22 (``make codes`` at de5fe5f, the circuit of this version with the
stimulus before its step guard at every command edge; all 30 pulses ran to their end):

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 27 27

   * - Range, code
     - Final current at tt
     - Charge mismatch (tt, ss_cold, ff_hot)
     - Overshoot, larger phase (tt, ss_cold, ff_hot)
     - Wake-up to within 2% (tt, ss_cold, ff_hot)
   * - Low, 1
     - 14.9 uA
     - -0.04%, -0.03%, -0.04%
     - 0.23%, 0.28%, 0.12%
     - 4.28, 4.53, 4.00 us
   * - Low, 2
     - 29.9 uA
     - -0.03%, -0.02%, -0.03%
     - 0.22%, 0.30%, 0.10%
     - 4.26, 4.52, 4.00 us
   * - Low, 3
     - 44.8 uA
     - -0.03%, -0.01%, -0.03%
     - 0.23%, 0.31%, 0.10%
     - 4.26, 4.51, 3.99 us
   * - Low, 5
     - 74.7 uA
     - -0.02%, -0.01%, -0.03%
     - 0.23%, 0.32%, 0.10%
     - 4.25, 4.50, 3.98 us
   * - Low, 10
     - 149.5 uA
     - -0.02%, -0.01%, -0.03%
     - 0.24%, 0.34%, 0.10%
     - 4.23, 4.47, 3.97 us
   * - High, 1
     - 149.3 uA
     - -0.02%, -0.01%, -0.02%
     - 3.87%, 3.37%, 4.07%
     - 4.76, 5.16, 4.36 us
   * - High, 2
     - 298.7 uA
     - -0.02%, -0.01%, -0.02%
     - 1.61%, 1.22%, 1.66%
     - 4.68, 5.08, 4.29 us
   * - High, 3
     - 448.0 uA
     - -0.02%, -0.01%, -0.02%
     - 0.64%, 0.32%, 0.66%
     - 4.69, 5.09, 4.29 us
   * - High, 5
     - 746.8 uA
     - -0.02%, -0.01%, -0.03%
     - 0.00%, 0.00%, 0.01%
     - 4.70, 5.11, 4.30 us
   * - High, 10
     - 1.492 mA
     - -0.09%, -0.05%, -0.10%
     - 0.07%, 0.06%, 0.08%
     - 4.75, 5.16, 4.36 us

Every code keeps the overshoot within 4.1% and the wake-up within 5.2 us at these corners, and
the nominal charge mismatch within 0.11%. In high range the overshoot grows as the code falls
because each segment's cascode gate steps the sink, 3 units at a time, and the sink rings by a
few percent of a step; in low range the first unit is the whole current and there are no steps.
Across all 30 pulses the charge ahead of the first unit is at most 5.2 pC, the lowest electrode
voltage -14.3 mV (ff_hot, the precharge) and the largest excursion above VDD 16.7 mV (ss_cold,
after the anodic turn-off). Rows overshoot_code1_lo, overshoot_code1_hi, wakeup_code1_lo and
wakeup_code1_hi hold code 1 in the sign-off.

These rows and ``make codes`` run nominal devices. With device mismatch the two high sides of
the precharge lift the electrodes at slightly different rates, and the current that this drives
through the tissue ahead of the first unit exceeds the set current at low-range code 1 in some
samples. The low-range overshoot at code 1 then fails 10%. The lead charge stays within 30 pC.

Pulse sequence and timing
-------------------------

The sequencer runs each pulse through the states below on its 1 MHz clock. Every length is a
configuration input, latched with the code and the range on the clock edge that starts the
pulse, so a host write never changes a pulse in progress. The defaults give the specification's
pulse at 200 pulses per second.

.. list-table::
   :header-rows: 1
   :widths: 20 22 8 8 8 8 26

   * - State
     - Cycles (default)
     - PD
     - CATH
     - ANOD
     - DIS
     - Purpose
   * - SLEEP
     - to the end of the 5000-cycle period
     - 1
     - 0
     - 0
     - 0
     - electrodes at high impedance
   * - PREDISCHARGE
     - 3
     - 1
     - 0
     - 0
     - 1
     - both electrodes to VSS, so every phase starts alike
   * - WAKE
     - 3
     - 0
     - 0
     - 0
     - 0
     - reference and DAC settle
   * - CATHODIC
     - 100
     - 0
     - 1
     - 0
     - 0
     -
   * - INTERPHASE
     - 20
     - 0
     - 0
     - 0
     - 0
     -
   * - ANODIC
     - 100
     - 0
     - 0
     - 1
     - 0
     -
   * - SETTLE
     - 2
     - 0
     - 0
     - 0
     - 0
     - anodic turn-off completes before the discharge switches close
   * - DISCHARGE
     - 2500
     - 1
     - 0
     - 0
     - 1
     - passive discharge, about five time constants of the electrode

RANGE and T carry the latched range and code from WAKE to SETTLE and are low elsewhere. After
reset the sequencer runs one whole DISCHARGE, once the configuration is legal and whether EN is
high or not, before its first PREDISCHARGE, because a phase cut by a lost logic supply can leave
up to 0.38 V on the double layer. The first pulse starts no earlier than the last cycle of that
DISCHARGE.

Each phase turns on from the voltages that it will hold, timed by current-starved delay cells
biased from the reference:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Step
     - Cathodic phase
     - Anodic phase
   * - Command rises
     - Both high sides close (precharge, about 0.9 us), E1's low switch closes under E1's own
       high side
     - E2's high side is still closed from the cathodic phase; E2's low switch closes under it
       and the phase waits out the same 0.9 us
   * - Handover
     - First unit on, E1's high side opens through its 5 uA pull-up, the sink takes E1 down
     - First unit on, E2's high side opens through its pull-up, E1's high side closes about
       0.1 us before E2's lets go
   * - Segments
     - Units 2 to 10 in three steps, one delay apart (high range)
     - The same, the first step with E1's high side
   * - Command falls
     - Segments open, then the low switch and the first unit one step later; E2's high side
       stays closed through the interphase
     - Segments open, then the low switch and the first unit, then E1's high side one step
       later through its pull-up

Both phases reach their first unit the same time after their command, from the same delay
cell, so the two onsets carry the same charge. The high sides open through a 5 uA current-starved
pull-up, smaller than the smallest first unit (12 uA at ss_cold), and their wide pull-ups act
in power-down only.

Behavioural model
-----------------

model/camtide.va is a Verilog-A model of the IP, pin for pin with the ``camtide`` subcircuit,
compiled to OSDI by OpenVAF (``make model``) for ngspice. It holds a range gain (electrode
current per DAC unit in each range and the anodic over cathodic ratio), the DAC current, the
wake-up time constant of the bias, the onset of a phase (the first unit's start and rise, the
other units' delay and a second-order section), the turn-off tail, the high-side switch and the
discharge switches' resistance. The electrode stays outside, in the deck. Every time dependence
is an internal node integrated by ``ddt``, and the commands come from the logic pins.

The sign-off's bench ``model`` fits it at each corner from block runs of the drawn core
(extracted) and the schematic blocks: the reference and core in four static states for the
gains, and the reference, onset block, core and discharge switches through wake-up, a low-range
cathodic phase, a high-range cathodic phase and a discharge for the rest. In high range the
first step that reaches the tissue is the first unit and segment 1 together, about 0.40 of the
current, and the model's first step takes that share. The wake-up time constant is read before
the first command.

The low-range onset is fitted at each corner from the low-range phase of the same run. From the
model bench of the local sign-off run of 2026-12-22 at a36cf2e (``make test``, E for the core):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Low-range onset, block run
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - Start of the first unit (us)
     - 1.403
     - 1.186
     - 1.174
     - 1.092
     - 0.933
   * - Rise, 50% to 90%, as a time constant (us)
     - 0.012
     - 0.012
     - 0.011
     - 0.010
     - 0.010
   * - Fall, from the turn-off's charge (us)
     - 0.382
     - 0.328
     - 0.318
     - 0.291
     - 0.251

The model's low-range onset then differs from the block run by at most 0.017% of a 100 us
phase's charge at these corners, and its high-range first step is 0.395 to 0.397 of the
current.

Curves
------

Each plot is a generated file, written by the make target named under it from the run that it
names. E marks the extracted core in the whole circuit, and M the model.

.. image:: pulse_tt.png
   :width: 700

One full-scale pulse at tt (E). Written by ``make pulse`` (scripts/plot_pulse.py on the pulse_hi
run at tt); the plot here is the same script on the pulse_hi run at tt of the local sign-off
run of a36cf2e. The middle panel shows the predischarge before the pulse, the precharge that
lifts both electrodes to VDD and the held high side through the interphase, and the lower panel
the stepped onset.

.. image:: onsets.png
   :width: 700

One pulse at tt in both ranges, and the onset of each phase at the five corners in both ranges
(E). Written by ``make curves`` from the pulse_hi and pulse_lo runs of the local sign-off run
of a36cf2e. Each onset is normalised to the mean current of the last 5 us of its phase. At each
cathodic command the low switch's gate lifts the floating E1 by about 64 mV, and 71 uA flows the
other way through the tissue for about 10 ns (0.6 pC), which shows at time 0.

.. image:: fullscale_corners.png
   :width: 700

Full scale against corner (E), which reports the untrimmed reference's absolute spread. Written
by ``make curves`` from the same run.

.. image:: dac_transfer.png
   :width: 700

The DAC's transfer and its INL and DNL in both ranges (E), from one operating point a code of
the drawn core with E1 held at its mid-phase voltage, at tt and at the two extremes of full
scale. Written by ``make dac-curve`` from ``signoff sim signoff/core.toml dac_transfer --corner
tt,ss_cold,ff_hot --samples 0`` and ``signoff sim signoff/core.toml dac_transfer --corner tt
--samples 16``. The middle panels show nominal devices, the systematic error of the mirror
chain alone. The lower panels show the INL and DNL of each mismatch sample, with the band of
the mean and three standard deviations at each code.

.. image:: double_layer.png
   :width: 700

Double-layer voltage at the end of each discharge over the 1000-pulse train, and over the last
pulse, at the five corners (M). Written by ``make model-curve`` from the model bench's runs of
the local sign-off run of a36cf2e.
