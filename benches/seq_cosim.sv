// Sequencer with the default pulse lengths but a short DISCHARGE, and its own 1 MHz clock, for co-simulation in the whole-circuit testbenches.
// The clock toggles inside the co-simulation, so only the sequencer's output changes reach
// ngspice as events. A coarse time unit, so that a SPICE time step that backs up by less than
// one unit does not read as time reversal in the co-simulation.
`timescale 10ns / 10ns

module seq_cosim (
    input  wire       rst_n,
    input  wire       en,
    input  wire       range_sel,
    input  wire [3:0] amp,
    output wire       pd,
    output wire       cath,
    output wire       anod,
    output wire       dis,
    output wire       rng,
    output wire [9:0] therm,
    output wire       cfg_err
);

  // CLOCK
  reg clk = 1'b0;

  always #50 clk = !clk;

  // DISCHARGE is 40 cycles here instead of 2500, because the DISCHARGE after reset holds back
  // the first pulse of every run by its length. The benches read the first 30 us of it only.
  seq sequencer (
      .clk,
      .rst_n,
      .en,
      .amp,
      .range_sel,
      .predischarge_cycles(4'd3),
      .wake_cycles(8'd3),
      .phase_cycles(10'd100),
      .gap_cycles(8'd20),
      .settle_cycles(4'd2),
      .discharge_cycles(13'd40),
      .period_cycles(14'd5000),
      .pd,
      .cath,
      .anod,
      .dis,
      .rng,
      .therm,
      .cfg_err
  );

endmodule
