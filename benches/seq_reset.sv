// Reset test of the sequencer, counting the output bits left unknown.
`timescale 10ns / 10ns

module seq_reset;

  logic        clk, rst_n, en, range_sel;
  logic [3:0]  amp, predischarge_cycles, settle_cycles;
  logic [7:0]  wake_cycles, gap_cycles;
  logic [9:0]  phase_cycles;
  logic [12:0] discharge_cycles;
  logic [13:0] period_cycles;
  wire         pd, cath, anod, dis, rng, cfg_err;
  wire  [9:0]  therm;

  seq dut (.*);

  // SAMPLING
  logic [15:0] unknown = '0;  // output bits seen as X or Z
  int          samples = 0;

  task automatic sample;
    logic [15:0] outputs = {pd, cath, anod, dis, rng, therm, cfg_err};

    for (int i = 0; i < 16; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
    samples++;
  endtask

  function automatic string bit_name(int index);
    case (index)
      15:      return "PD";
      14:      return "CATH";
      13:      return "ANOD";
      12:      return "DIS";
      11:      return "RANGE";
      0:       return "CFG_ERR";
      default: return $sformatf("T[%0d]", index - 1);
    endcase
  endfunction

  initial begin
    // Every input unknown, and every register forced unknown, so that an initial value in a
    // declaration cannot stand in for the reset. Icarus cannot force an enum without a cast to
    // its type, which is local to seq, so the state register is only required to start unknown.
    {clk, rst_n, en, range_sel, amp, predischarge_cycles, settle_cycles, wake_cycles, gap_cycles,
     phase_cycles, discharge_cycles, period_cycles} = 'x;
    force dut.reset_pending = 'x;
    force dut.remaining = 'x;
    force dut.elapsed = 'x;
    force dut.amp_q = 'x;
    force dut.range_q = 'x;
    force dut.wake_q = 'x;
    force dut.phase_q = 'x;
    force dut.gap_q = 'x;
    force dut.settle_q = 'x;
    force dut.discharge_q = 'x;
    force dut.period_q = 'x;
    force dut.pd = 'x;
    force dut.cath = 'x;
    force dut.anod = 'x;
    force dut.dis = 'x;
    force dut.rng = 'x;
    force dut.therm = 'x;
    force dut.cfg_err = 'x;
    #10;
    release dut.reset_pending;
    release dut.remaining;
    release dut.elapsed;
    release dut.amp_q;
    release dut.range_q;
    release dut.wake_q;
    release dut.phase_q;
    release dut.gap_q;
    release dut.settle_q;
    release dut.discharge_q;
    release dut.period_q;
    release dut.pd;
    release dut.cath;
    release dut.anod;
    release dut.dis;
    release dut.rng;
    release dut.therm;
    release dut.cfg_err;
    #10;
    if (!$isunknown(dut.state)) begin
      $display("failed: the state register of seq starts known, so the test cannot run");
      $finish;
    end

    // RESET WITH THE CLOCK UNKNOWN
    rst_n = 1'b0;
    #10 sample;

    // RESET THROUGH CLOCK EDGES, INPUTS STILL UNKNOWN
    repeat (8) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
      sample;
    end

    // RELEASE INTO THE DISCHARGE AND A PULSE
    en = 1'b1;
    amp = 4'd6;
    range_sel = 1'b1;
    predischarge_cycles = 4'd2;
    wake_cycles = 8'd2;
    phase_cycles = 10'd4;
    gap_cycles = 8'd2;
    settle_cycles = 4'd2;
    discharge_cycles = 13'd4;
    period_cycles = 14'd30;
    #50 rst_n = 1'b1;
    repeat (40) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
      sample;
    end

    for (int i = 15; i >= 0; i--)
      if (unknown[i])
        $display("failed: %s is unknown after reset", bit_name(i));
    $display("reset test: %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
