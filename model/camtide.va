// Behavioural model of the Camtide stimulator, pin for pin with the camtide subcircuit.
`include "constants.vams"
`include "disciplines.vams"

// State node capacitance (F)
`define STATE 1e-6

// Smooth logic level of a 1.2 V input, 0 to 1
`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vddl, vss)) / vlogic)))

module camtide_model(vdd, vdac, vddl, vss, pd, cath, anod, dis, rng,
                     t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, e1, e2);
    inout vdd, vdac, vddl, vss, pd, cath, anod, dis, rng;
    inout t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, e1, e2;
    electrical vdd, vdac, vddl, vss, pd, cath, anod, dis, rng;
    electrical t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, e1, e2;

    // STATE NODES
    // Each is a level from 0 to 1 on a capacitance of 1 uF, so that its time constants in
    // microseconds give currents near 1 A and every time dependence is a ddt on one of them.
    electrical bias;                  // reference and DAC bias
    electrical cenv, cout, crate;     // cathodic envelope, onset output and its rate
    electrical aenv, aout, arate;     // anodic envelope, onset output and its rate
    electrical disen;                 // discharge switch gate

    // GAIN
    parameter real unit_hi = 150e-6 from (0:inf);      // electrode current per DAC unit, high range (A)
    parameter real unit_lo = 15e-6 from (0:inf);       // the same, low range (A)
    parameter real anodic_gain = 1.0 from (0.5:2.0);   // anodic over cathodic current, high range
    parameter real anodic_gain_lo = 1.0 from (0.5:2.0);  // the same, low range
    parameter real dac_unit = 15e-6 from (0:inf);      // VDAC current per unit (A)

    // WAKE-UP
    parameter real tau_wake = 0.8e-6 from (0:inf);     // bias time constant after PD falls (s)

    // ONSET AND TURN-OFF
    parameter real tau_on = 1.0e-6 from (0:inf);       // envelope rise, high range, cathodic (s)
    parameter real tau_off = 0.3e-6 from (0:inf);      // envelope fall, high range, cathodic (s)
    parameter real tau_on_anod = 1.0e-6 from (0:inf);  // the same two, anodic
    parameter real tau_off_anod = 0.3e-6 from (0:inf);
    parameter real f_onset = 1.0e6 from (0:inf);       // natural frequency of the onset, high range (Hz)
    parameter real zeta = 1.0 from (0.05:10);          // damping of the onset
    parameter real tau_on_lo = 4.0e-6 from (0:inf);    // the same three, low range
    parameter real tau_off_lo = 0.3e-6 from (0:inf);
    parameter real f_onset_lo = 0.25e6 from (0:inf);

    // SWITCHES
    parameter real r_high = 40 from (0:inf);           // high-side switch (Ohm)
    parameter real r_discharge = 40 from (0:inf);      // each discharge switch (Ohm)
    parameter real tau_discharge = 0.3e-6 from (0:inf);  // discharge gate ramp (s)
    parameter real v_compliance = 0.15 from (0:inf);   // sink saturation knee (V)
    parameter real g_off = 1e-11 from [0:inf);         // electrode leakage with every switch open (S)

    parameter real vlogic = 0.02 from (0:inf);         // width of a logic threshold (V)
    parameter real vddl_good = 0.8 from (0:inf);       // VDDL detector threshold (V)

    real awake, phase_c, phase_a, discharge_cmd, code, unit, high, rise, fall, omega, sharp;
    real icath, ianod, ehigh, elow;

    analog begin
        // COMMANDS
        awake = (1.0 - `LEVEL(pd)) * 0.5 * (1.0 + tanh((V(vddl, vss) - vddl_good) / vlogic));
        phase_c = awake * `LEVEL(cath) * (1.0 - `LEVEL(anod)) * (1.0 - `LEVEL(dis));
        phase_a = awake * `LEVEL(anod) * (1.0 - `LEVEL(cath)) * (1.0 - `LEVEL(dis));
        discharge_cmd = `LEVEL(dis) * (1.0 - `LEVEL(cath)) * (1.0 - `LEVEL(anod))
                      * 0.5 * (1.0 + tanh((V(vddl, vss) - vddl_good) / vlogic));
        code = `LEVEL(t0) + `LEVEL(t1) + `LEVEL(t2) + `LEVEL(t3) + `LEVEL(t4)
              + `LEVEL(t5) + `LEVEL(t6) + `LEVEL(t7) + `LEVEL(t8) + `LEVEL(t9);
        high = `LEVEL(rng);
        unit = high * unit_hi + (1.0 - high) * unit_lo;

        // BIAS
        I(bias) <+ `STATE * (ddt(V(bias)) + (V(bias) - awake) / tau_wake);

        // ONSET
        // The envelope rises with tau_on and falls with tau_off, and a second-order section
        // shapes it. The section keeps the area of the envelope, so the charge of a phase is
        // set by the two time constants alone.
        omega = 2.0 * `M_PI * (high * f_onset + (1.0 - high) * f_onset_lo);
        rise = high * tau_on + (1.0 - high) * tau_on_lo;
        fall = high * tau_off + (1.0 - high) * tau_off_lo;
        sharp = 0.5 * (1.0 + tanh((phase_c - V(cenv)) / 0.01));
        I(cenv) <+ `STATE * (ddt(V(cenv)) + (V(cenv) - phase_c) * (sharp / rise + (1.0 - sharp) / fall));
        I(cout) <+ `STATE * (ddt(V(cout)) - omega * V(crate));
        I(crate) <+ `STATE * (ddt(V(crate)) - omega * (V(cenv) - V(cout)) + 2.0 * zeta * omega * V(crate));
        rise = high * tau_on_anod + (1.0 - high) * tau_on_lo;
        fall = high * tau_off_anod + (1.0 - high) * tau_off_lo;
        sharp = 0.5 * (1.0 + tanh((phase_a - V(aenv)) / 0.01));
        I(aenv) <+ `STATE * (ddt(V(aenv)) + (V(aenv) - phase_a) * (sharp / rise + (1.0 - sharp) / fall));
        I(aout) <+ `STATE * (ddt(V(aout)) - omega * V(arate));
        I(arate) <+ `STATE * (ddt(V(arate)) - omega * (V(aenv) - V(aout)) + 2.0 * zeta * omega * V(arate));

        // DISCHARGE GATE
        I(disen) <+ `STATE * (ddt(V(disen)) + (V(disen) - discharge_cmd) / tau_discharge);

        // BRIDGE AND SINK
        // The low electrode of a phase takes the sink current, which falls off near VSS, and the
        // high one is switched to VDD.
        icath = code * unit * V(bias) * max(V(cout), 0.0);
        ianod = (high * anodic_gain + (1.0 - high) * anodic_gain_lo) * code * unit * V(bias) * max(V(aout), 0.0);
        elow = tanh(max(V(e1, vss), 0.0) / v_compliance);
        ehigh = tanh(max(V(e2, vss), 0.0) / v_compliance);
        I(e1, vss) <+ icath * elow;
        I(e2, vss) <+ ianod * ehigh;
        I(vdd, e2) <+ V(vdd, e2) * min(max(V(cenv), 0.0), 1.0) / r_high;
        I(vdd, e1) <+ V(vdd, e1) * min(max(V(aenv), 0.0), 1.0) / r_high;

        // DISCHARGE SWITCHES
        I(e1, vss) <+ V(e1, vss) * (g_off + min(max(V(disen), 0.0), 1.0) / r_discharge);
        I(e2, vss) <+ V(e2, vss) * (g_off + min(max(V(disen), 0.0), 1.0) / r_discharge);

        // DAC SUPPLY
        I(vdac, vss) <+ code * dac_unit * V(bias);
    end
endmodule
