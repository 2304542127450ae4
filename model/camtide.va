// Behavioural model of the Camtide stimulator, pin for pin with the camtide subcircuit.
`include "constants.vams"
`include "disciplines.vams"

// State node capacitance (F)
`define STATE 1e-6

// Smooth logic level of a 1.2 V input, 0 to 1
`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vddl, vss)) / vlogic)))

// Smooth step of x about zero, 0 to 1
`define STEP(x, width) (0.5 * (1.0 + tanh((x) / (width))))

module camtide_model(vdd, vdac, vddl, vss, pd, cath, anod, dis, rng,
                     t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, e1, e2);
    inout vdd, vdac, vddl, vss, pd, cath, anod, dis, rng;
    inout t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, e1, e2;
    electrical vdd, vdac, vddl, vss, pd, cath, anod, dis, rng;
    electrical t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, e1, e2;

    // STATE NODES
    // Each is a level from 0 to 1 on 1 uF, so that time constants in microseconds give
    // currents near 1 A. Every time dependence of the model is a ddt on one of them.
    electrical bias;                        // reference and DAC bias
    electrical cfirst, cramp, crest, crate; // cathodic first step, high-side ramp, other units and their rate
    electrical afirst, aramp, arest, arate; // the same, anodic
    electrical disen;                       // discharge switch gate

    // GAIN
    // Defaults down to the low-range onset are the model bench's fit at tt on the extracted core,
    // and the bench fits every corner anew.
    parameter real unit_hi = 149.3e-6 from (0:inf);     // electrode current per DAC unit, high range (A)
    parameter real unit_lo = 14.95e-6 from (0:inf);     // the same, low range (A)
    parameter real anodic_gain = 1.0 from (0.5:2.0);    // anodic over cathodic current, high range
    parameter real anodic_gain_lo = 1.0 from (0.5:2.0); // the same, low range
    parameter real dac_unit = 14.88e-6 from (0:inf);    // VDAC current per unit (A)

    // WAKE-UP
    parameter real tau_wake = 0.13e-6 from (0:inf);     // bias after PD falls (s)

    // ONSET AND TURN-OFF, HIGH RANGE
    // Both phases run the same sequence. The first step of the sink (the first unit and the
    // first segment, which reach the tissue together at the handover) starts on the high-side
    // ramp, and the other units follow through a second-order section. The first step also
    // carries the turn-off, with the charge of the first unit that the circuit holds after the
    // command.
    parameter real first = 0.396 from (0:1];            // share of the first step
    parameter real delay_first = 1.17e-6 from (0:inf);  // high-side ramp, to the start of the first step (s)
    parameter real tau_first = 0.017e-6 from (0:inf);   // first step's rise (s)
    parameter real tau_tail = 0.104e-6 from (0:inf);    // first step's fall after the command (s)
    parameter real delay = 1.24e-6 from (0:inf);        // high-side ramp, to half of the other units (s)
    parameter real f_onset = 0.87e6 from (0:inf);       // natural frequency of the other units (Hz)
    parameter real zeta = 0.8 from (0.05:10);           // their damping

    // ONSET AND TURN-OFF, LOW RANGE
    // The first unit is the whole range. The model bench fits these at every corner from the
    // low-range phase of its onset block run, with the definitions of the high range's first step.
    parameter real delay_first_lo = 1.17e-6 from (0:inf);
    parameter real tau_first_lo = 0.011e-6 from (0:inf);
    parameter real tau_tail_lo = 0.32e-6 from (0:inf);

    // SWITCHES
    // The bench fits r_discharge alone. The others are set near the design's values, and none
    // moves the charge of a phase while the sink has headroom.
    parameter real r_high = 40 from (0:inf);            // high-side switch (Ohm)
    parameter real tau_open = 0.1e-6 from (0:inf);      // high side opening after the command (s)
    parameter real r_discharge = 28 from (0:inf);       // each discharge switch (Ohm)
    parameter real tau_discharge = 0.3e-6 from (0:inf); // discharge gate ramp (s)
    parameter real v_compliance = 0.15 from (0:inf);    // sink saturation knee (V)
    parameter real g_off = 1e-11 from [0:inf);          // electrode leakage with every switch open (S)

    parameter real vlogic = 0.02 from (0:inf);          // width of a logic threshold (V)
    parameter real vddl_good = 0.8 from (0:inf);        // VDDL detector threshold (V)

    real awake, good, phase_c, phase_a, discharge_cmd, code, unit, high, share, omega;
    real rise, fall, ramp, sharp, gate, start, level, icath, ianod;

    analog begin
        // COMMANDS
        good = `STEP(V(vddl, vss) - vddl_good, vlogic);
        awake = (1.0 - `LEVEL(pd)) * good;
        phase_c = awake * `LEVEL(cath) * (1.0 - `LEVEL(anod)) * (1.0 - `LEVEL(dis));
        phase_a = awake * `LEVEL(anod) * (1.0 - `LEVEL(cath)) * (1.0 - `LEVEL(dis));
        discharge_cmd = good * `LEVEL(dis) * (1.0 - `LEVEL(cath)) * (1.0 - `LEVEL(anod));
        code = `LEVEL(t0) + `LEVEL(t1) + `LEVEL(t2) + `LEVEL(t3) + `LEVEL(t4)
             + `LEVEL(t5) + `LEVEL(t6) + `LEVEL(t7) + `LEVEL(t8) + `LEVEL(t9);
        high = `LEVEL(rng);
        unit = high * unit_hi + (1.0 - high) * unit_lo;
        share = high * first + (1.0 - high);
        omega = 2.0 * `M_PI * f_onset;

        // BIAS
        I(bias) <+ `STATE * (ddt(V(bias)) + (V(bias) - awake) / tau_wake);

        // CATHODIC ONSET
        // The low electrode carries no current until the high side starts to ramp, so the first
        // step starts at a level of the ramp and the other units at half of it. The first
        // step rises and falls with its own time constants, and the others stop with the command.
        // The ramp opens fast, so that no high side is left on into the next phase.
        rise = high * tau_first + (1.0 - high) * tau_first_lo;
        fall = high * tau_tail + (1.0 - high) * tau_tail_lo;
        ramp = delay / ln(2.0);
        level = 1.0 - exp(-(high * delay_first + (1.0 - high) * delay_first_lo) / ramp);
        start = phase_c * `STEP(V(cramp) - level, 0.02);
        sharp = `STEP(start - V(cfirst), 0.01);
        I(cfirst) <+ `STATE * (ddt(V(cfirst)) + (V(cfirst) - start) * (sharp / rise + (1.0 - sharp) / fall));
        sharp = `STEP(phase_c - V(cramp), 0.01);
        I(cramp) <+ `STATE * (ddt(V(cramp)) + (V(cramp) - phase_c) * (sharp / ramp + (1.0 - sharp) / tau_open));
        gate = phase_c * `STEP(V(cramp) - 0.5, 0.02);
        I(crest) <+ `STATE * (ddt(V(crest)) - omega * V(crate));
        I(crate) <+ `STATE * (ddt(V(crate)) - omega * (gate - V(crest)) + 2.0 * zeta * omega * V(crate));

        // ANODIC ONSET
        start = phase_a * `STEP(V(aramp) - level, 0.02);
        sharp = `STEP(start - V(afirst), 0.01);
        I(afirst) <+ `STATE * (ddt(V(afirst)) + (V(afirst) - start) * (sharp / rise + (1.0 - sharp) / fall));
        sharp = `STEP(phase_a - V(aramp), 0.01);
        I(aramp) <+ `STATE * (ddt(V(aramp)) + (V(aramp) - phase_a) * (sharp / ramp + (1.0 - sharp) / tau_open));
        gate = phase_a * `STEP(V(aramp) - 0.5, 0.02);
        I(arest) <+ `STATE * (ddt(V(arest)) - omega * V(arate));
        I(arate) <+ `STATE * (ddt(V(arate)) - omega * (gate - V(arest)) + 2.0 * zeta * omega * V(arate));

        // DISCHARGE GATE
        I(disen) <+ `STATE * (ddt(V(disen)) + (V(disen) - discharge_cmd) / tau_discharge);

        // BRIDGE AND SINK
        // The low electrode of a phase takes the sink current, which falls off near VSS, and the
        // high one follows VDD through the high side as it ramps.
        icath = code * unit * V(bias) * (share * V(cfirst) + (1.0 - share) * phase_c * V(crest));
        ianod = (high * anodic_gain + (1.0 - high) * anodic_gain_lo) * code * unit * V(bias)
              * (share * V(afirst) + (1.0 - share) * phase_a * V(arest));
        I(e1, vss) <+ max(icath, 0.0) * tanh(max(V(e1, vss), 0.0) / v_compliance);
        I(e2, vss) <+ max(ianod, 0.0) * tanh(max(V(e2, vss), 0.0) / v_compliance);
        I(vdd, e2) <+ V(vdd, e2) * min(max(V(cramp), 0.0), 1.0) / r_high;
        I(vdd, e1) <+ V(vdd, e1) * min(max(V(aramp), 0.0), 1.0) / r_high;

        // DISCHARGE SWITCHES
        I(e1, vss) <+ V(e1, vss) * (g_off + min(max(V(disen), 0.0), 1.0) / r_discharge);
        I(e2, vss) <+ V(e2, vss) * (g_off + min(max(V(disen), 0.0), 1.0) / r_discharge);

        // DAC SUPPLY
        I(vdac, vss) <+ code * dac_unit * V(bias);
    end
endmodule
