// Self-checking testbench of the sequencer, run by Icarus inside the model's ngspice deck.

// The time unit is the coarsest that holds the 1 MHz clock's half period, because ngspice can
// accept a step up to about 0.1 us before an output change that Icarus has already reached, and
// only a step back of more than one unit reads as time reversal. Icarus advances in whole units,
// so an edge reaches the model up to 0.1 us late, and the deck measures each phase's width there.
`timescale 100ns / 100ns

module seq_check (
    input  wire       rst_n,
    output wire       pd,
    output wire       cath,
    output wire       anod,
    output wire       dis,
    output wire       rng,
    output wire [9:0] therm
);

  typedef struct packed {
    logic        en;
    logic [3:0]  amp;
    logic        range_sel;
    logic [3:0]  predischarge;
    logic [7:0]  wake;
    logic [9:0]  phase;
    logic [7:0]  gap;
    logic [3:0]  settle;
    logic [12:0] discharge;
    logic [13:0] period;
  } setting_t;

  typedef enum int {
    SLEEP, PREDISCHARGE, WAKE, CATHODIC, INTERPHASE, ANODIC, SETTLE, DISCHARGE
  } state_t;

  localparam int STEPS = 24;
  localparam int SEED = 20261;
  localparam int RESETS = 2;    // the deck's and the checker's own

  // DEVICE UNDER TEST
  logic     clk = 1'b0;
  logic     cut = 1'b0;       // reset from the checker, as a loss of VDDL asserts it
  wire      reset_n = rst_n && !cut;
  setting_t setting = '0;
  wire      cfg_err;
  int       errors = 0;
  int       comparisons = 0;

  always #5 clk = !clk;

  seq sequencer (
      .clk,
      .rst_n(reset_n),
      .en(setting.en),
      .amp(setting.amp),
      .range_sel(setting.range_sel),
      .predischarge_cycles(setting.predischarge),
      .wake_cycles(setting.wake),
      .phase_cycles(setting.phase),
      .gap_cycles(setting.gap),
      .settle_cycles(setting.settle),
      .discharge_cycles(setting.discharge),
      .period_cycles(setting.period),
      .pd,
      .cath,
      .anod,
      .dis,
      .rng,
      .therm,
      .cfg_err
  );

  // SCHEDULE
  // A step with hold 0 is a pulse, which must start on the first clock edge at which it is due.
  // A step with hold N is kept for N due edges, on none of which a pulse may start.
  setting_t plan[STEPS];
  int       hold[STEPS];
  setting_t waiting[4];       // held after the deck's reset, one a clock edge
  setting_t restart;          // held after the checker's reset

  function automatic setting_t pulse(int amp, int range_sel, int predischarge, int wake, int phase,
                                     int gap, int settle, int discharge, int period);
    pulse.en = 1'b1;
    pulse.amp = 4'(amp);
    pulse.range_sel = 1'(range_sel);
    pulse.predischarge = 4'(predischarge);
    pulse.wake = 8'(wake);
    pulse.phase = 10'(phase);
    pulse.gap = 8'(gap);
    pulse.settle = 4'(settle);
    pulse.discharge = 13'(discharge);
    pulse.period = 14'(period);
  endfunction

  function automatic setting_t disabled(setting_t held);
    held.en = 1'b0;
    return held;
  endfunction

  initial begin
    plan[0] = pulse(10, 1, 3, 3, 40, 10, 2, 100, 200);
    plan[1] = pulse(5, 1, 1, 1, 1, 1, 1, 1, 7);              // shortest, filling its period
    plan[2] = pulse(1, 1, 2, 3, 20, 1, 1, 30, 100);

    // Every illegal kind, then EN low, each held past the due edge
    plan[3] = pulse(4, 1, 0, 3, 20, 4, 2, 20, 100);
    plan[4] = pulse(4, 1, 3, 0, 20, 4, 2, 20, 100);
    plan[5] = pulse(4, 1, 3, 3, 0, 4, 2, 20, 100);
    plan[6] = pulse(4, 1, 3, 3, 20, 0, 2, 20, 100);
    plan[7] = pulse(4, 1, 3, 3, 20, 4, 0, 20, 100);
    plan[8] = pulse(4, 1, 3, 3, 20, 4, 2, 0, 100);
    plan[9] = pulse(4, 1, 3, 3, 20, 4, 2, 20, 0);
    plan[10] = pulse(4, 1, 3, 3, 20, 4, 2, 20, 71);          // one cycle more than the period
    plan[11] = pulse(11, 1, 3, 3, 20, 4, 2, 20, 100);
    plan[12] = pulse(15, 1, 3, 3, 20, 4, 2, 20, 100);
    plan[13] = disabled(pulse(4, 1, 3, 3, 20, 4, 2, 20, 100));
    for (int i = 3; i <= 13; i++)
      hold[i] = 4;

    plan[14] = pulse(4, 1, 3, 3, 20, 4, 2, 20, 72);          // filling its period
    plan[15] = pulse(10, 0, 15, 8, 60, 6, 6, 50, 250);
    plan[16] = pulse(3, 0, 4, 3, 30, 5, 4, 40, 120);
    plan[17] = pulse(0, 1, 5, 3, 25, 3, 2, 20, 90);
    plan[18] = pulse(7, 1, 1, 130, 300, 140, 15, 600, 1500); // upper bits of wake, gap and phase
    plan[19] = pulse(2, 1, 2, 3, 15, 2, 3, 4100, 8200);     // upper bits of discharge and period
    plan[20] = pulse(8, 0, 6, 4, 40, 4, 4, 30, 140);
    plan[21] = pulse(6, 1, 2, 5, 12, 3, 1, 9, 60);
    plan[22] = pulse(9, 1, 4, 3, 35, 2, 5, 25, 120);
    plan[23] = pulse(2, 0, 3, 3, 50, 8, 7, 40, 200);

    for (int i = 0; i < STEPS; i++)
      if (hold[i] == 0 && !legal(plan[i])) begin
        errors++;
        $display("failed: step %0d of the schedule is a pulse with an illegal configuration", i);
      end

    // Until the DISCHARGE after reset starts
    // The deck's reset is released into three illegal kinds, one edge each, and then a legal
    // configuration with EN low. The checker's own reset is released into a pulse.
    waiting[0] = pulse(4, 1, 3, 3, 20, 4, 2, 0, 100);
    waiting[1] = pulse(11, 1, 3, 3, 20, 4, 2, 60, 200);
    waiting[2] = pulse(4, 1, 3, 3, 20, 4, 2, 60, 100);       // 12 cycles more than the period
    waiting[3] = disabled(pulse(4, 1, 3, 3, 20, 4, 2, 60, 200));
    restart = pulse(6, 0, 2, 3, 20, 2, 2, 70, 150);
    if (legal(waiting[0]) || legal(waiting[1]) || legal(waiting[2]) || !legal(waiting[3])
        || !legal(restart)) begin
      errors++;
      $display("failed: a setting held after reset is legal where it must not be, or the reverse");
    end
  end

  // REFERENCE
  function automatic logic legal(setting_t held);
    int total = held.predischarge + held.wake + 2 * held.phase + held.gap + held.settle
              + held.discharge;
    return held.predischarge != 0 && held.wake != 0 && held.phase != 0 && held.gap != 0
        && held.settle != 0 && held.discharge != 0 && held.amp <= 10 && total <= held.period;
  endfunction

  function automatic int length(state_t state, setting_t held);
    case (state)
      PREDISCHARGE: return held.predischarge;
      WAKE:         return held.wake;
      CATHODIC,
      ANODIC:       return held.phase;
      INTERPHASE:   return held.gap;
      SETTLE:       return held.settle;
      DISCHARGE:    return held.discharge;
      default:      return 0;
    endcase
  endfunction

  function automatic string name(state_t state);
    case (state)
      SLEEP:        return "SLEEP";
      PREDISCHARGE: return "PREDISCHARGE";
      WAKE:         return "WAKE";
      CATHODIC:     return "CATHODIC";
      INTERPHASE:   return "INTERPHASE";
      ANODIC:       return "ANODIC";
      SETTLE:       return "SETTLE";
      default:      return "DISCHARGE";
    endcase
  endfunction

  state_t   state;            // state of the reference
  int       left;             // cycles left in it, this one included
  int       cycle;            // cycle of the state, from 1
  int       size;             // cycles of the state, 0 in SLEEP
  int       since_start;      // clock edges since the last start
  int       pulses = 0;       // pulses started in the whole run
  setting_t latched;
  setting_t at_edge;          // setting at the last clock edge
  logic     running;          // the reference has seen a clock edge out of reset
  logic     started;
  logic     pending;          // the DISCHARGE after reset has not started
  logic     draining;         // the state is the DISCHARGE after reset
  int       drain_length;     // its length, taken from the live setting

  // A DISCHARGE follows every reset before any pulse, once the configuration is legal, with
  // EN high or low. No pulse starts before its last cycle.
  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state = SLEEP;
      left = 0;
      cycle = 0;
      size = 0;
      since_start = 1 << 20;
      latched = '0;
      running = 1'b0;
      pending = 1'b1;
      draining = 1'b0;
    end else begin
      at_edge = setting;
      if (since_start < 1 << 20)
        since_start++;
      started = !pending && !(draining && left > 1) && setting.en && legal(setting)
             && since_start >= latched.period;
      if (pending && legal(setting)) begin
        pending = 1'b0;
        draining = 1'b1;
        drain_length = setting.discharge;
        state = DISCHARGE;
        left = drain_length;
        size = left;
        cycle = 1;
      end else if (started) begin
        if (state != SLEEP && !(state == DISCHARGE && left == 1)) begin
          errors++;
          $display("failed: the schedule starts pulse %0d while %s of pulse %0d has %0d cycles left",
                   pulses + 1, name(state), pulses, left - 1);
        end
        latched = setting;
        since_start = 0;
        pulses++;
        draining = 1'b0;
        state = PREDISCHARGE;
        left = length(PREDISCHARGE, latched);
        size = left;
        cycle = 1;
      end else if (state != SLEEP && left == 1) begin
        state = state == DISCHARGE ? SLEEP : state_t'(state + 1);
        draining = 1'b0;
        left = length(state, latched);
        size = left;
        cycle = 1;
      end else begin
        left--;
        cycle++;
      end
      running = 1'b1;
    end
  end

  // CHECKS
  // Outputs are compared at the falling edge, each against the state that the reference
  // entered at the rising edge. A signal that is wrong is reported once per state visit.
  int   visit = 0;
  int   reported[7];
  logic anod_before = 1'b0;
  logic asleep_before = 1'b0;

  // The first DIS after each reset is also timed at the pins alone. It must last the DISCHARGE
  // after reset, plus the PREDISCHARGE when a pulse follows at once.
  int   releases = 0;         // reset releases, the deck's and the checker's
  int   drains = 0;           // DISCHARGE states after reset that passed
  logic watching = 1'b0;      // the first DIS after the last reset has not ended
  int   run = 0;              // cycles of that DIS so far

  always @(posedge reset_n)
    releases++;

  task automatic compare(int signal, string label, logic [9:0] seen, logic [9:0] wanted);
    string values;

    comparisons++;
    if (seen !== wanted && reported[signal] != visit) begin
      reported[signal] = visit;
      errors++;
      if (signal == 5)
        values = $sformatf("%b, %b expected", seen, wanted);
      else
        values = $sformatf("%b, %b expected", seen[0], wanted[0]);
      $display("failed: %s: %s is %s", place(), label, values);
    end
  endtask

  function automatic string place();
    if (draining)
      return $sformatf("DISCHARGE after reset, cycle %0d of %0d", cycle, size);
    if (state == SLEEP && pending)
      return $sformatf("SLEEP after reset, cycle %0d", cycle);
    if (state == SLEEP)
      return $sformatf("SLEEP after pulse %0d, cycle %0d", pulses, cycle);
    return $sformatf("pulse %0d, %s cycle %0d of %0d", pulses, name(state), cycle, size);
  endfunction

  task automatic check_outputs;
    logic awake = state != SLEEP && state != PREDISCHARGE && state != DISCHARGE;
    logic [9:0] code = awake ? 10'((11'd1 << latched.amp) - 11'd1) : 10'd0;
    int wanted;

    if (cycle == 1)
      visit++;
    compare(0, "PD", pd, !awake);
    compare(1, "CATH", cath, state == CATHODIC);
    compare(2, "ANOD", anod, state == ANODIC);
    compare(3, "DIS", dis, state == PREDISCHARGE || state == DISCHARGE);
    compare(4, "RANGE", rng, awake && latched.range_sel);
    compare(5, "T", therm, code);
    compare(6, "CFG_ERR", cfg_err, !legal(at_edge));

    // Order and start rules, apart from the cycle-by-cycle comparison
    if (anod_before && (dis || pd)) begin
      errors++;
      $display("failed: pulse %0d: DISCHARGE follows ANODIC without SETTLE", pulses);
    end
    if (asleep_before && dis && watching && !legal(at_edge)) begin
      errors++;
      $display("failed: the DISCHARGE after reset started while the configuration was illegal");
    end else if (asleep_before && dis && !watching && !(at_edge.en && legal(at_edge))) begin
      errors++;
      $display("failed: a pulse started while EN was %b and the configuration was %s", at_edge.en,
               legal(at_edge) ? "legal" : "illegal");
    end
    anod_before = anod;
    asleep_before = pd && !dis && !cath && !anod;

    // First DIS after reset
    if (watching && dis && pd && !cath && !anod)
      run++;
    else if (watching && (run > 0 || !pd || cath || anod)) begin
      wanted = drain_length + (pd ? 0 : latched.predischarge);
      if (run == wanted)
        drains++;
      else begin
        errors++;
        $display("failed: reset %0d is followed by DIS for %0d cycles up to %s, %0d expected",
                 releases, run, name(state_t'(pd ? SLEEP : WAKE)), wanted);
      end
      watching = 1'b0;
    end
  endtask

  // STIMULUS
  // Every field is rewritten at random on the first and the middle cycle of each state, so a
  // pulse in progress sees a new code, range and length in every state. The next step of the
  // schedule is written instead whenever the next clock edge may start a pulse.
  int seed = SEED;
  int step = 0;
  int held = 0;
  int cuts = 0;
  int cut_left = 0;
  logic finished = 1'b0;

  task automatic scramble;
    setting = setting_t'({$random(seed), $random(seed), $random(seed)});
    setting.en = $random(seed) % 4 != 0;
  endtask

  task automatic stimulate;
    logic due = !pending && !(draining && left > 1) && since_start + 1 >= latched.period;
    int span = state == SLEEP ? 50 : size;

    if (pending)
      setting = cuts == 0 ? waiting[cycle < 3 ? cycle : 3] : restart;
    else if (due) begin
      while (step < STEPS && hold[step] != 0 && held >= hold[step]) begin
        step++;
        held = 0;
      end
      if (step < STEPS) begin
        setting = plan[step];
        if (hold[step] != 0)
          held++;
        else
          step++;
      end else
        setting.en = 1'b0;
    end else if (cycle == 1 || cycle == span / 2 + 1 || (state == SLEEP && cycle % span == 0))
      scramble;
  endtask

  // FALLING EDGE
  // The summary is printed once the last pulse has ended, so a run cut short has none. The
  // checker asserts reset itself for three cycles in the middle of pulse 5's DISCHARGE.
  always @(negedge clk) begin
    if (!reset_n) begin
      watching = 1'b1;
      run = 0;
      anod_before = 1'b0;
      asleep_before = 1'b1;
    end
    if (reset_n && running && !finished) begin
      check_outputs;
      if (step == STEPS && state == SLEEP && cycle > 2) begin
        finished = 1'b1;
        if (releases != RESETS || drains != RESETS) begin
          errors++;
          $display("failed: %0d resets, %0d of them followed by their DISCHARGE, %0d of %0d expected",
                   releases, drains, RESETS, RESETS);
        end
        $display("seq_check: %0d pulses, %0d comparisons, %0d failed", pulses, comparisons,
                 errors);
      end
    end

    if (cut_left > 0) begin
      cut_left--;
      cut = cut_left != 0;
    end else if (cuts == 0 && pulses == 5 && state == DISCHARGE && cycle == 20 && reset_n) begin
      cuts++;
      cut_left = 3;
      cut = 1'b1;
    end

    if (rst_n && !cut && !finished)
      stimulate;
  end

endmodule
