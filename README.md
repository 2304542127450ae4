# Camtide

Camtide is a biphasic, charge-balanced current stimulator IP for an implantable closed-loop
neuromodulation chip on IHP SG13G2. It drives 1.5 mA full scale into a 1 kOhm electrode from
a 3.0 to 3.6 V supply over 0 to 70 C, and takes its commands from 1.2 V logic. The substrate
is grounded and there is no negative rail, so one current sink under an H-bridge reverses the
current between the electrodes E1 and E2. Both phases use the same sink, DAC code and turn-on
sequence, so the charge balance does not rest on two matched sources.

The stimulator sleeps between pulses and wakes for each one. Every phase starts with a
peak-reduced turn-on: the low-side switch closes with the first sink unit, the high side then
closes through a current-starved gate driver whose Miller capacitor ramps the high electrode
over about 2 us, and the remaining nine units switch on in three steps, one delay apart. The
delays come from current-starved cells biased from the reference.

```
 1.2 V logic              VDD domain (sg13_hv)
 seq.sv --PD,CATH,ANOD,--> lvl_shift x15 --> onset (delay cells, interlock) --LOWC,HIGHC,LOWA,HIGHA--> hbridge --E1,E2--> electrode
          DIS,RANGE,T[9:0]     vddl_det --VDDLOK--^   |  SEG[3:0]        DISEN --> discharge         ^ SNK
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
| `hbridge` | ip/hbridge.spice | PMOS and NMOS switches with their gate drivers |
| `discharge` | ip/discharge.spice | NMOS switches from each electrode to VSS |
| `onset` | ip/onset.spice | current-starved delay chain and safety interlock |
| `core` | ip/core.spice | idac, sink and hbridge, the cell to be drawn |
| `camtide` | ip/camtide.spice | top level |
| `seq` | rtl/seq.sv | pulse sequencer, 1 MHz, 1.2 V domain |

## Results

Every figure below comes from the schematic (the whole circuit still simulates the schematic core), in the run
`signoff run signoff/camtide.toml` of 2026-12-20, which ended SIGNOFF OPEN. The range is over the
five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless a row says otherwise. Rows of
the specification that need the extracted core (E) are held to the schematic until the layout
exists.

| Row | Limit | Result | Where |
|---|---|---|---|
| Charge per phase, high-range full scale, typical | 135 to 165 nC | 145.1 to 145.3 nC | tt |
| Charge per phase, high-range full scale | 75 to 225 nC | 118.3 to 186.1 nC | ss_cold to ff_hot |
| High-range full-scale error against ten times the DAC current (E) | within 3% | +0.02 to +0.32% | every corner at 3.0 V |
| Charge mismatch, high range, mean and 3 sigma of 16 samples (S) | within 4% | -0.08% | tt |
| Charge mismatch, low range, mean and 3 sigma of 16 samples (S) | within 4% | +0.07% | tt |
| Wake-up to within 2% (S) | at most 10 us | 5.6 to 7.2 us | ff_hot to ss_cold |
| Onset overshoot, high-range full scale (E) | 0 to 10% | 0.56 to 0.98% | every corner |
| Quiescent overhead, high-range full scale (S) | at most 400 uA | 175 uA | tt |
| Reference current after start-up (slow ramp, power-down release) | 1 to 30 uA | 4.09 to 6.34 uA | ss_cold to ff_hot |
| Low-range full-scale error (stretch) | within 2% | +0.33 to +0.66% | every corner |
| Power-down supply current (stretch) | below 0.5 uA | 0.047 uA | ff_hot |
| Double-layer voltage after 1000 pulses (M) | within 10 mV | not built yet | |
| Model against transistors, charge per phase (M) | within 3% | not built yet | |
| Sequencer testbench, reset test and flow | see signoff/pending | not built yet | |

Full scale follows the untrimmed reference: 1.22 mA at ss_cold and 1.90 mA at ff_hot against
1.49 mA at tt. The same run's pulse_hi and pulse_lo benches also print the peak supply current
at each turn-off, the highest electrode voltage of each phase and the electrode voltages 30 us
into discharge, which the design review asks for. `make fine-step` repeats pulse_hi at tt with a
ten times finer maximum time step: the overshoot was 0.848% and 0.874% there against 0.848% and
0.873% at the normal step (schematic).

![One pulse at tt](doc/pulse_tt.png)

The plot is written by `make pulse` (scripts/plot_pulse.py on the pulse_hi run at tt, schematic).
The lower panel shows the stepped onset: the first unit with the low side, the high electrode's
ramp, then three steps of three units.

The safety decks of `make test` (scripts/safety.py) cover the interlock over all 32 combinations
of the shifted PD, CATH, ANOD, DIS and VDDLOK bits, VDD before VDDL with every shifter forced into
both states, VDDL lost in mid-phase, and the ANODIC to DISCHARGE transition with and without
SETTLE. In the run of 2026-12-20, 45 cases passed and 7 are listed misses in signoff/pending:
six because ngspice stops with "timestep too small" and one supply-current miss at VDDL 0.6 V.

## Layout

The core is drawn by layout/core.py in KLayout Python from the kit's PCells, with every wire
placed by the script, and `make layout` writes build/gds/core.gds. Its own configuration,
signoff/core.toml of kind analog, checks the cell alone: DRC in the kit's KLayout deck, LVS
against ip/core.spice with idac, sink and hbridge, and row core_fullscale on the extracted
netlist. That row's bench, benches/core_fullscale.sp, biases the drawn core from a copy of the
schematic reference and drives the electrode through one cathodic and one anodic phase at
high-range full scale. In the run `signoff run signoff/core.toml` of 2026-12-20, which ended
SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 132 devices and 26 ports match |
| Size | 250 by 132.8 um (33,200 um2) |
| Wiring capacitance | 1,541 fF (extracted) |
| Full-scale error of the core alone, 3.0 V (E) | +0.02 to +0.30% over the five corners (extracted layout) |
| Planted fault sink_segment_swap | caught by LVS |

![Core layout](doc/core_layout.png)

The picture is written by `make layout-png` (layout/picture.py on the GDS). The floorplan is
described in doc/design_notes.rst.

## Use

The project needs ngspice 45 with its d_cosim code model and Icarus Verilog 13 (libvvp), the
IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`,
the sign-off command of this workplace. On a fresh machine with those tools:

```
make pulse    # one biphasic pulse at typical, plotted to doc/pulse_tt.png
make test     # measurement-script tests, safety decks, and signoff run on both configurations
make layout   # build/gds/core.gds from layout/core.py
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
| benches/ | whole-circuit testbenches (pulse_hi, pulse_lo, startup, powerdown), the co-simulation wrapper, block testbenches in benches/blocks/ and safety decks in benches/safety/ |
| scripts/ | measurement and plotting scripts |
| tests/ | tests of the scripts; planted faults in tests/cases/faults/ |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| layout/ | the core's layout script and the script that draws its picture |
| doc/ | design review, design notes and plots |
