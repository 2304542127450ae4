// Pulse sequencer of the Camtide stimulator, in the 1.2 V domain on a 1 MHz clock.
module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,                // start pulses
    input  logic [3:0]  amp,               // 0 to 10 units
    input  logic        range_sel,         // 1: high range
    input  logic [3:0]  predischarge_cycles,
    input  logic [7:0]  wake_cycles,
    input  logic [9:0]  phase_cycles,      // both phases
    input  logic [7:0]  gap_cycles,        // interphase
    input  logic [3:0]  settle_cycles,
    input  logic [12:0] discharge_cycles,
    input  logic [13:0] period_cycles,
    output logic        pd,
    output logic        cath,
    output logic        anod,
    output logic        dis,
    output logic        rng,
    output logic [9:0]  therm,
    output logic        cfg_err
);

  typedef enum logic [2:0] {
    SLEEP, PREDISCHARGE, WAKE, CATHODIC, INTERPHASE, ANODIC, SETTLE, DISCHARGE
  } state_t;

  state_t state, next_state;

  // CONFIGURATION CHECK
  logic [15:0] total;
  logic        legal;

  assign total = 16'(predischarge_cycles) + 16'(wake_cycles) + 16'(phase_cycles)
               + 16'(phase_cycles) + 16'(gap_cycles) + 16'(settle_cycles) + 16'(discharge_cycles);
  assign legal = predischarge_cycles != 0 && wake_cycles != 0 && phase_cycles != 0
              && gap_cycles != 0 && settle_cycles != 0 && discharge_cycles != 0
              && period_cycles != 0 && amp <= 4'd10 && total <= 16'(period_cycles);

  // LATCHED PULSE SETTINGS
  // Everything a pulse uses is taken once, when the pulse starts, so that a host write
  // during a pulse never changes the code, the range or the length of either phase.
  // The predischarge length goes straight into the state counter at the start.
  logic [3:0]  amp_q;
  logic        range_q;
  logic [7:0]  wake_q, gap_q;
  logic [9:0]  phase_q;
  logic [3:0]  settle_q;
  logic [12:0] discharge_q;
  logic [13:0] period_q;

  // COUNTERS
  logic [12:0] remaining;     // cycles left in the state, less one
  logic [13:0] elapsed;       // cycles since the last pulse started
  logic        period_done;
  logic        start;

  logic        awake;

  // DISCHARGE AFTER RESET
  // A phase cut by a loss of VDDL can leave up to 0.38 V on the double layer, which the first
  // step of the next pulse would drive through the tissue. A whole DISCHARGE therefore runs after
  // reset, as soon as the configuration is legal and whether EN is high or low, and no pulse
  // starts before its last cycle. Its length goes straight from discharge_cycles into the
  // state counter.
  logic        reset_pending;   // the DISCHARGE after reset has not started
  logic        drain;

  assign drain = reset_pending && legal;

  // A pulse whose lengths fill its period leaves no SLEEP cycle, so the next one may start
  // from the last DISCHARGE cycle.
  assign period_done = elapsed >= period_q - 14'd1;
  assign start = (state == SLEEP || (state == DISCHARGE && remaining == 0)) && en && legal
               && period_done && !reset_pending;
  assign awake = next_state != SLEEP && next_state != PREDISCHARGE && next_state != DISCHARGE;

  always_comb begin
    next_state = state;
    if (drain)
      next_state = DISCHARGE;
    else if (start)
      next_state = PREDISCHARGE;
    else if (state != SLEEP && remaining == 0)
      case (state)
        PREDISCHARGE: next_state = WAKE;
        WAKE:         next_state = CATHODIC;
        CATHODIC:     next_state = INTERPHASE;
        INTERPHASE:   next_state = ANODIC;
        ANODIC:       next_state = SETTLE;
        SETTLE:       next_state = DISCHARGE;
        default:      next_state = SLEEP;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SLEEP;
      reset_pending <= 1'b1;
      remaining     <= '0;
      elapsed       <= '1;
      amp_q         <= '0;
      range_q       <= 1'b0;
      wake_q        <= 8'd1;
      phase_q       <= 10'd1;
      gap_q         <= 8'd1;
      settle_q      <= 4'd1;
      discharge_q   <= 13'd1;
      period_q      <= 14'd1;
    end else begin
      state <= next_state;
      if (drain)
        reset_pending <= 1'b0;
      elapsed <= start ? 14'd0 : (elapsed == '1 ? elapsed : elapsed + 14'd1);

      if (start) begin
        amp_q       <= amp;
        range_q     <= range_sel;
        wake_q      <= wake_cycles;
        phase_q     <= phase_cycles;
        gap_q       <= gap_cycles;
        settle_q    <= settle_cycles;
        discharge_q <= discharge_cycles;
        period_q    <= period_cycles;
      end

      if (start)
        remaining <= 13'(predischarge_cycles) - 13'd1;
      else if (drain)
        remaining <= discharge_cycles - 13'd1;
      else if (next_state != state)
        case (next_state)
          WAKE:       remaining <= 13'(wake_q) - 13'd1;
          CATHODIC,
          ANODIC:     remaining <= 13'(phase_q) - 13'd1;
          INTERPHASE: remaining <= 13'(gap_q) - 13'd1;
          SETTLE:     remaining <= 13'(settle_q) - 13'd1;
          DISCHARGE:  remaining <= discharge_q - 13'd1;
          default:    remaining <= '0;
        endcase
      else if (remaining != 0)
        remaining <= remaining - 13'd1;
    end
  end

  // OUTPUTS
  // Registered, so that no decode glitch reaches the level shifters.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd      <= 1'b1;
      cath    <= 1'b0;
      anod    <= 1'b0;
      dis     <= 1'b0;
      rng     <= 1'b0;
      therm   <= '0;
      cfg_err <= 1'b0;
    end else begin
      pd      <= !awake;
      cath    <= next_state == CATHODIC;
      anod    <= next_state == ANODIC;
      dis     <= next_state == PREDISCHARGE || next_state == DISCHARGE;
      rng     <= awake && range_q;
      therm   <= !awake ? '0 : thermometer(amp_q);
      cfg_err <= !legal;
    end
  end

  function automatic logic [9:0] thermometer(input logic [3:0] code);
    for (int i = 0; i < 10; i++)
      thermometer[i] = i < code;
  endfunction

endmodule
