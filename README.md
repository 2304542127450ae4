# Camtide

Camtide is a biphasic, charge-balanced current stimulator IP for an implantable closed-loop
neuromodulation chip on IHP SG13G2. It drives 1.5 mA full scale into a 1 kOhm electrode from
a 3.0 to 3.6 V supply over 0 to 70 C, and takes its commands from 1.2 V logic. The substrate
is grounded and there is no negative rail, so one current sink under an H-bridge reverses the
current between the electrodes E1 and E2. Both phases use the same sink, DAC code and turn-on
sequence, so the charge balance does not rest on two matched sources.

The stimulator sleeps between pulses and wakes for each one. Each pulse starts by shorting both
electrodes to VSS for a few microseconds, and the electrodes are left at high impedance in
sleep. Every phase then turns on from the voltages that it will hold, and at most 30 pC crosses
the tissue ahead of the first unit. The cathodic phase first closes both high sides for about
0.9 us, which lifts both electrodes to VDD together. It then hands E1 from its own high side to
the first sink unit (the low switch is already closed under that high side), and the other nine
units follow in three steps one delay apart. E2's high side stays closed through the interphase.
The anodic phase waits out the same interval, hands E2 from its high side to the first unit and
closes E1's high side just before E2's lets go. Every high side opens through a 5 uA
current-starved pull-up. The delays come from current-starved cells biased from the reference,
and the current reaches its final value about 1.5 us after the command in either range.

```
 1.2 V logic              VDD domain (sg13_hv)
 seq.sv --PD,CATH,ANOD,--> lvl_shift x15 --> onset (delay cells, interlock) --LOWC,HIGHC,LOWA,HIGHA--> hbridge --E1,E2--> electrode
          DIS,RANGE,T[9:0]     vddl_det --VDDLOK--^   |  SEG[3:0], NRAMP  DISEN --> discharge        ^ SNK
                                                      v                                            |
                                 cgm_ref --PBIAS,NBIAS--> idac --IOUT--> sink ---------------------+
```

| Block | File | Function |
|---|---|---|
| `cgm_ref` | ip/cgm_ref.spice | constant-gm reference, pair in weak inversion (K = 8), 5 uA units, start-up branch |
| `lvl_shift` | ip/lvl_shift.spice | cross-coupled 1.2 V to VDD shifter, fifteen placed |
| `vddl_det` | ip/vddl_det.spice | VDDL-good detector, holds everything powered down while VDDL is low |
| `idac` | ip/idac.spice | ten thermometer-switched cascoded PMOS units of 15 uA |
| `sink` | ip/sink.spice | wide-swing cascode NMOS mirror, ratio 1 or 10 in segments of 1, 3, 3 and 3 units |
| `hbridge` | ip/hbridge.spice | PMOS and NMOS switches with their gate drivers, the high sides current-starved both ways |
| `discharge` | ip/discharge.spice | NMOS switches from each electrode to VSS |
| `onset` | ip/onset.spice | precharge, handover and segment timing from current-starved delay cells, the held high side, turn-off holds, safety interlock and the ramp bias NRAMP |
| `core` | ip/core.spice, layout/core.py | idac, sink and hbridge, drawn as one common-centroid cell |
| `camtide` | ip/camtide.spice | top level |
| `seq` | rtl/seq.sv | pulse sequencer, 1 MHz, 1.2 V domain |

The sequencer runs each pulse through these states. Every length is a configuration input,
latched with the code and the range when the pulse starts. After reset it runs one whole
DISCHARGE before its first PREDISCHARGE, so a residue left by a phase that a lost logic supply
cut is removed before the next precharge.

| State | Cycles (default) | PD | CATH | ANOD | DIS |
|---|---|---|---|---|---|
| SLEEP | to the end of the 5000-cycle period | 1 | 0 | 0 | 0 |
| PREDISCHARGE | 3 | 1 | 0 | 0 | 1 |
| WAKE | 3 | 0 | 0 | 0 | 0 |
| CATHODIC | 100 | 0 | 1 | 0 | 0 |
| INTERPHASE | 20 | 0 | 0 | 0 | 0 |
| ANODIC | 100 | 0 | 0 | 1 | 0 |
| SETTLE | 2 | 0 | 0 | 0 | 0 |
| DISCHARGE | 2500 | 1 | 0 | 0 | 1 |

## Results

The figures below come from the local sign-off run of 2026-12-22 at commit a36cf2e (`make test`:
`signoff run signoff/camtide.toml` and `signoff run signoff/core.toml`, SIGNOFF PASS on both,
every mismatch sample finished). Its circuits are those of this version but for the held latch of
e5b822f and the inverter of the anodic hold of 841192c, and it ran before the safety benches held_to_discharge and vddl_loss_next joined the
configuration; their figures are from their own runs below. With this version's netlist ngspice
stops sample 3 of both mismatch benches in the supply ramp, so rows mismatch_hi and mismatch_lo
stand in signoff/pending with a reason that starts with 'tool:' and the statistic of the other 15
samples. The clean-clone run of .ci/run at 629299e, this version's circuits and benches, ended
SIGNOFF OPEN on signoff/camtide.toml with those two rows alone open (49 of 51 met, 3 of 3 faults
caught) and SIGNOFF PASS on signoff/core.toml; its figures differ from those below in the third
significant digit at most (the model's charge error reads -0.046 to +0.068%). The
datasheet, doc/datasheet.rst, gives every row with its source and run, and the curves. The whole
circuit simulates the drawn core from its extracted layout (capacitance only, each device's
fingers as one instance) and every other block from its schematic. The range is over the five
locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless a row says otherwise. E marks the
rows that the specification holds on the extracted core, S those that it holds on the
schematic, and M those of the model.

| Row | Limit | Result | Where |
|---|---|---|---|
| Charge per phase, high-range full scale, typical | 135 to 165 nC | 147.23 to 147.36 nC | tt |
| Charge per phase, high-range full scale | 75 to 225 nC | 120.4 to 188.1 nC | ss_cold to ff_hot |
| High-range full-scale error against ten times the DAC current (E) | within 3% | +0.01 to +0.30% | every corner at 3.0 V |
| Charge mismatch, high range, mean and 3 sigma of 16 samples (S) | within 4% | -0.098 to -0.075% | tt |
| Charge mismatch, low range, mean and 3 sigma of 16 samples (S) | within 4% | -0.097 to +0.048% | tt |
| Wake-up to within 2%, high range (S) | at most 10 us | 4.35 to 5.16 us | ff_hot to ss_cold |
| Wake-up to within 2%, low range (S) | at most 10 us | 3.97 to 4.47 us | ff_hot to ss_cold |
| Onset overshoot, high-range full scale (E) | 0 to 10% | 0.022 to 0.084% | every corner |
| Quiescent overhead, high-range full scale (S) | at most 400 uA | 180 uA | tt |
| Reference current after start-up (slow ramp, power-down release), schematic reference | 1 to 30 uA | 4.09 to 6.34 uA | ss_cold to ff_hot |
| Low-range full-scale error (stretch) | within 2% | +0.32 to +0.64% | every corner |
| Power-down supply current (stretch) | below 0.5 uA | 0.049 uA | ff_hot |
| Onset overshoot, low-range full scale (the project's own row) | 0 to 10% | 0.002 to 0.35% | every corner |
| Lowest electrode voltage in each phase, full scale, both ranges (own rows) | at least -50 mV | -14.45 mV | ff_cold |
| Excursion above VDD in each phase, full scale, both ranges (own rows) | at most 50 mV | 16.67 mV | ss_cold |
| Charge through the tissue ahead of the first unit, full scale, both ranges (own rows) | at most 30 pC | 0.52 to 5.17 pC | every corner |
| Onset overshoot at code 1, low and high range, nominal devices (own rows) | 0 to 10% | 0.002 to 0.28%, 3.35 to 4.07% | tt, ss_cold, ff_hot |
| Wake-up at code 1, low and high range, nominal devices (own rows) | at most 10 us | 4.01 to 4.53 us, 4.35 to 5.16 us | tt, ss_cold, ff_hot |
| Drawn core alone, high-range full-scale error (E, signoff/core.toml) | within 3% | +0.02 to +0.30% | every corner at 3.0 V |
| Double-layer voltage after 1000 pulses (M) | within 10 mV | +0.016 to +0.025 mV | every corner |
| Model against transistors, charge per phase (M) | within 3% | -0.047 to +0.073% | every corner |
| Model against transistors at tt alone, the row of the planted model fault (the project's own row) | within 3% | -0.034 to +0.063% | tt |
| Sequencer testbench around the model, failed checks | 0 | 0 | RTL |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | RTL |
| Sequencer through the stock OpenROAD flow, violations | 0 | 0 | slow and fast Liberty |
| Worst setup and hold slack, 5% derate | at least 0 | 792.95 ns and 0.091 ns | slow and fast Liberty |

Full scale follows the untrimmed reference: 1.22 mA at ss_cold and 1.90 mA at ff_hot against
1.49 mA at tt. The pulse benches also print the peak supply current at each turn-off and the
electrode voltages 30 us into discharge, which the design review asks for. `make codes` repeats
the pulse at codes 1, 2, 3, 5 and 10 in both ranges at tt, ss_cold and ff_hot; its record
(doc/codes.txt, at de5fe5f) keeps the overshoot within 4.1%, the wake-up within 5.2 us and the
nominal charge mismatch within 0.11% at every one of those 30 pulses.

A pulse_hi run at tt costs 35,116 Newton iterations in ngspice, against an aim of 15,000. In the
clean-clone run of .ci/run at 629299e (2026-12-22, `HOME=<empty>`, 8 cores), `make test` took
1,443 s wall and 9,365 s of user CPU, the whole .ci/run 24 min 7 s, and `make newton` counted 98
transistor runs with 2.71 million Newton iterations, 2.86 million weighted by each run's MOS
count over the 513 of the camtide schematic, against the architecture's budget of 2.6 million.
A pulse run now evaluates 612 MOS instead of 573, and the six code-1 pulses and two new safety
benches add about 0.4 million. The excess stands in signoff/pending (signoff_work), with the
attempts at a cheaper pulse in the design notes (CPU time of a pulse, Sign-off work).

![One pulse at tt](doc/pulse_tt.png)

The plot is written by `make pulse` (scripts/plot_pulse.py on the pulse_hi run at tt, extracted
core); the one committed is the same script on the pulse_hi run at tt of the local run of
a36cf2e. The middle panel shows the predischarge before the pulse and the precharge that lifts
both electrodes to VDD, and the lower panel the stepped onset: the handover of the low
electrode, then three steps of three units.

### Safety

The sign-off configuration also holds rows of the project's own on what no row of the
specification covers, each on a bench in benches/safety/. Every one was met.

| Bench | Cases | Worst figure against its bound | Corners |
|---|---|---|---|
| interlock | every combination of the shifted PD, CATH, ANOD, DIS and VDDLOK bits | leakage 0.18 pA (0.1 uA), legal phase 1.49 mA (0.75 mA), overhead 180 uA (400 uA), shoot-through 1.96 mA (10 mA) | tt |
| supply_order | VDD before VDDL, VDDL at 0 V and 0.6 V, every shifter forced to 1 and to 0, and a 1 ms VDDL ramp | leakage 0.024 uA (0.1 uA), VDD current 9.73 uA at 0.6 V and ss_cold (10 uA), VDDLOK 236 us after CATH clears (after it) | tt, ss_cold, ff_hot |
| vddl_loss | VDDL lost in a cathodic phase | current off after 45 ns (1 us), leakage 6.0 pA after | tt, ss_cold, ff_hot |
| vddl_loss_next | VDDL lost late in a cathodic phase and back, then the sequencer's DISCHARGE after reset and the next onset | lead charge of the next phase 5.54 pC (30 pC), 0.29 to 0.37 V on the double layer at the loss and 1.7 to 2.7 mV at the next CATH | tt, ss_cold, ff_hot |
| anod_to_discharge | ANODIC into DISCHARGE with and without SETTLE | shoot-through 1.84 mA (5 mA), charge after DISEN 18 pC (50 pC) | tt |
| held_to_discharge | DIS in the cathodic precharge, DIS in the interphase with the cathodic high side held, and DIS with PD there | shoot-through 1.68 mA (5 mA), charge after DISEN 7.9 pC (50 pC); without PD the held side keeps DISEN low | tt |

The first four rows and anod_to_discharge come from the local run of a36cf2e; vddl_loss_next,
held_to_discharge and anod_to_discharge again come from `signoff sim signoff/camtide.toml
vddl_loss_next --corner tt,ss_cold,ff_hot` and `signoff sim signoff/camtide.toml
held_to_discharge anod_to_discharge --corner tt` at 348a23d.

### Crossings

`make crossings` runs every block testbench and pulse_hi at four corners that the locked ones
leave out: slow and cold at 3.0 V, fast and hot at 3.0 V, slow MOS with best-case passives and
fast MOS with worst-case passives. The record of 2026-12-22 is doc/crossings.txt, on the circuit
of 6728c14. Every block kept working and within its budget except one case of the onset bench:
CATHH and ANODH rising together at fast MOS, 0 C and 3.6 V (and at ff_cold) glitch the held
latch set, so HIGHC stays closed, with no current, until the next anodic handover or power-down.
A filtered set cured it but made ngspice stop the nominal pulse in the supply ramp, so it stands
in signoff/pending (held_latch_glitch); the design notes (Crossings of the revised onset) give
the figures.

## Layout

The core is drawn by layout/core.py in KLayout Python from the kit's PCells, with every wire
placed by the script, and `make layout` writes build/gds/core.gds. Its own configuration,
signoff/core.toml of kind analog, checks the cell alone: DRC in the kit's KLayout deck, LVS
against ip/core.spice with idac, sink and hbridge, and row core_fullscale on the extracted
netlist. Both configurations simulate the core from Magic's extraction with each device's
fingers as one instance of m fingers and the 80 shorted dummies dropped (`make extracted`,
scripts/reduce_extracted.py): 136 MOS instances instead of 586 fingers, with all of Magic's
capacitance, while the lvs check still matches Magic's own netlist. That row's bench,
benches/core_fullscale.sp, biases the drawn core from a copy of the schematic reference and
drives the electrode through one cathodic and one anodic phase at high-range full scale. In
the run `signoff run signoff/core.toml` of the local sign-off run of a36cf2e on 2026-12-22,
which ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 140 devices and 26 ports match |
| Size | 250 by 117.0 um (29,250 um2) |
| Wiring capacitance | 1,525 fF (extracted) |
| Full-scale error of the core alone, 3.0 V (E) | +0.02 to +0.30% over the five corners (extracted layout) |
| Planted fault sink_segment_swap | caught by LVS |

![Core layout](doc/core_layout.png)

The picture is written by `make layout-png` (layout/picture.py on the GDS). The floorplan is
described in doc/design_notes.rst.

## Model and sequencer testbench

model/camtide.va is a Verilog-A model of the IP, pin for pin with the `camtide` subcircuit,
which OpenVAF compiles for ngspice (`make model`). The sign-off's bench model
(scripts/model_bench.py) fits it at each corner from block runs of the drawn core and the
schematic blocks, runs it for 1000 pulses into the electrode (row double_layer) and compares
one pulse of it with one transistor pulse of the whole circuit (row model_charge). The fitted
parameters at each corner are printed by the bench. The model's structure, its fit and the
failures met while building it are in doc/design_notes.rst (Behavioural model).

The bench sequencer (scripts/sequencer_bench.py) runs rtl/seq.sv around the model in ngspice
through d_cosim, with a checker that holds every state, its length and its outputs to its own
reference of the state table while every length, the code and the range are rewritten in each
state, and holds each phase's charge to the model's. It then runs the reset test in Icarus. The
planted faults and the rows that catch them:

| Fault | Slip | Caught by |
|---|---|---|
| startup_sense_latch | the reference's start-up sense pull-down gated by the kick | row startup |
| shifter_outputs_swapped | the outputs of the T9 level shifter swapped in the top level | row model_charge_tt, the model against the transistors at tt (+11.06 to +11.14% in the local run of a36cf2e) |
| sink_segment_swap | two sink segments swapped in the drawn core | LVS of signoff/core.toml |
| anodic_length_unlatched | the anodic length taken from the live input instead of the latched one | row sequencer_bench (240 failed checks) |

## Sequencer flow

The sequencer goes from rtl/seq.sv to a routed layout through the stock OpenROAD flow scripts
of the ihp-sg13g2 platform, by `make flow` or the sign-off's bench flow, both of which run
flow/run.sh. Its settings are in flow/config.mk, and flow/seq.sdc holds the 1 MHz clock, port
delays of 20% of the period and the 5% derate (0.95 early, 1.05 late). The flow repairs the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. The script then times
the final database at each corner alone with the flow's extracted parasitics, checks its DRC,
antennas and unrouted nets again, and prints `violations`, `setup_slack_ns` and
`hold_slack_ns` as the worst of the two corners. Everything it builds stays in build/flow, or
in the sign-off's own folder. The table below comes from two runs of flow/run.sh on
2026-12-21 at commit ff779e5, started together into separate folders, which wrote identical
databases at every stage. The sequencer has since gained its DISCHARGE after reset: one run of
flow/run.sh at bc561eb gave no violation, setup slacks of 792.95 ns and 797.05 ns, hold slacks of
0.254 ns and 0.091 ns and 18,823 um2 of cells after routing, and the local sign-off run of
a36cf2e printed the same worst slacks (792.95 ns, 0.091 ns); its cell counts were not read
again.

| Figure | Result |
|---|---|
| Cells after synthesis | 1,071 (15,247 um2) |
| Cells after routing | 1,221 (17,407 um2), of which 108 flip-flops, 29 in the clock tree and 197 buffers of the repair |
| Die | 243.7 by 243.7 um, core 42,522 um2 |
| DRC, antenna and routing violations | 0 |
| Worst setup slack, slow and fast | 792.55 ns and 796.93 ns |
| Worst hold slack, slow and fast | 0.275 ns and 0.097 ns |
| Run time, two runs at once beside other simulations | 6.1 and 6.4 min wall |

## Use

The project needs ngspice 45 with its d_cosim code model and Icarus Verilog 13 (libvvp), the
IHP SG13G2 kit under `PDK_ROOT`, KLayout with a Python that has its module (`PYTHON_EXE`),
Magic and Netgen for the sign-off's LVS, Python 3 with the packages in requirements.txt, and
`signoff`, the sign-off command of this workplace. On a fresh machine with those tools:

```
make pulse    # one biphasic pulse at typical, plotted to doc/pulse_tt.png
make test     # build, measurement-script tests and signoff run on both configurations, with stage times
make crossings  # block testbenches at the crossings, recorded in doc/crossings.txt (outside CI)
make fine-step  # pulse_hi at tt with a ten times finer maximum step
make codes    # one pulse at codes 1, 2, 3, 5 and 10 in both ranges at three corners, recorded in doc/codes.txt (outside CI)
make layout   # build/gds/core.gds from layout/core.py
make extracted  # the core's extracted netlist with each device's fingers as one instance (build/extracted)
make model    # build/camtide.osdi from model/camtide.va (OpenVAF)
make flow     # rtl/seq.sv through the stock OpenROAD flow into build/flow
make curves model-curve  # the datasheet's curves from a sign-off run (RUN, default build/signoff/camtide)
make dac-curve  # the DAC's transfer, INL and DNL from operating points of the drawn core, nominal and 16 mismatch samples
```

`signoff run signoff/camtide.toml` simulates every bench at the five locked corners and with
fixed-seed mismatch, and holds each figure to the specification. Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which .ci/run prints. The list holds every row that is not met
yet and every part of the specification that is not built yet, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | the sequencer |
| model/ | the Verilog-A model |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and checks |
| benches/ | whole-circuit testbenches (pulse_hi, pulse_lo, startup, powerdown, and pulse_code_lo and pulse_code_hi at any code), the core's own testbenches, the co-simulation wrapper, the sequencer's testbenches, block testbenches and the crossings configuration in benches/blocks/, safety benches in benches/safety/, the model bench's decks in benches/model/ |
| scripts/ | measurement and plotting scripts |
| tests/ | tests of the scripts; planted faults in tests/cases/faults/ |
| signoff/ | the two sign-off configurations, the copies of the locked limits and the pending list |
| layout/ | the core's layout script and the script that draws its picture |
| doc/ | datasheet, design review, design notes and plots |

## Datasheet

doc/datasheet.rst describes the IP as its users need it: pins, operating conditions, every row
of the specification with its limit, its figure over the corners, its source and its run, the
pulse sequence and the curves. Its plots are generated files, each written by a make target from
a named run:

| Plot | Target | Run | Contents |
|---|---|---|---|
| doc/pulse_tt.png | `make pulse` | `signoff sim signoff/camtide.toml pulse_hi --corner tt` | one pulse at tt (E) |
| doc/onsets.png | `make curves` | pulse_hi and pulse_lo of a sign-off run of signoff/camtide.toml (`RUN`, default build/signoff/camtide) | one full-scale pulse at tt, and the onset of each phase at the five corners in both ranges (E) |
| doc/fullscale_corners.png | `make curves` | the same run, with the pulse_hi runs at 3.0 V that row fullscale_hi adds | final current of each phase and the DAC current at every corner, and the spread against tt (E) |
| doc/dac_transfer.png | `make dac-curve` | `signoff sim signoff/core.toml dac_transfer --corner tt,ss_cold,ff_hot --samples 0`, and `--corner tt --samples 16` | E1 current at codes 0 to 10 in both ranges, with INL and DNL of nominal devices and of each mismatch sample (E) |
| doc/double_layer.png | `make model-curve` | the model bench's runs of the same sign-off run | double-layer voltage over the 1000-pulse train at the five corners (M) |
| doc/core_layout.png | `make layout-png` | build/gds/core.gds | the drawn core |

Bench dac_transfer of signoff/core.toml solves one operating point a code, because a stepped
transient stopped at random code edges. scripts/dac_linearity.py fits the line through codes 0
and 10 and fails when run.log shows an operating point that did not converge or that ngspice
finished as a transient. No row reads the bench, so `signoff run signoff/core.toml` does not run
it.
