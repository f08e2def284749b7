// -----------------------------------------------------------------------------------------------------
// ctrl_reset.sv   Reset test of gs_ctrl in Icarus
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset;

  localparam int    OUTPUT_BITS   = 30;
  localparam int    RUN_CYCLES    = 12000;
  localparam int    EPISODES      = 6;
  localparam real   HALF_PERIOD   = 25.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] range_sel = 2'd0;
  logic [3:0] div_n = 4'd1;
  logic [7:0] chan_on = 8'h00;
  logic       clk_sc;
  logic       range_hi;
  logic [2:0] slot;
  logic [7:0] sample;
  logic [7:0] rsel;
  logic       convert;
  logic [7:0] en;

  gs_ctrl dut (.*);

  // Every output bit in one vector
  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {clk_sc, range_hi, slot, sample, rsel, convert, en};

  // Input states held during reset
  logic [1:0] range_states [EPISODES] = '{2'd0, 2'd1, 2'd2, 2'd3, 2'd0, 2'd1};
  logic [3:0] div_states   [EPISODES] = '{4'd1, 4'd10, 4'd0, 4'd15, 4'd7, 4'd3};
  logic [7:0] chan_states  [EPISODES] = '{8'hff, 8'h00, 8'ha5, 8'h5a, 8'h01, 8'hff};

  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int                     nonzero_in_reset = 0;

  always #(HALF_PERIOD) clk = ~clk;

  task automatic note_unknown();
    for (int b = 0; b < OUTPUT_BITS; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown_seen[b] = 1'b1;
  endtask

  task automatic check_reset_state(int episode);
    note_unknown();
    if (outputs !== '0) begin
      nonzero_in_reset++;
      $display("FAIL episode %0d: outputs %b while rst_n is low", episode, outputs);
    end
  endtask

  initial begin
    // assert reset away from a clock edge, with the clock running
    #(HALF_PERIOD * 3 + 7.0);

    for (int episode = 0; episode < EPISODES; episode++) begin
      rst_n = 1'b0;
      #1.0;
      check_reset_state(episode);

      // walk the inputs through states of their own while reset is held
      for (int step = 0; step < EPISODES; step++) begin
        range_sel = range_states[(episode + step) % EPISODES];
        div_n     = div_states[(episode + 2 * step) % EPISODES];
        chan_on   = chan_states[(episode + 3 * step) % EPISODES];
        repeat (3) @(negedge clk);
        check_reset_state(episode);
      end

      range_sel = range_states[episode];
      div_n     = div_states[episode];
      chan_on   = chan_states[episode];
      repeat (2) @(negedge clk);
      check_reset_state(episode);

      // release between edges, then watch every cycle
      #(HALF_PERIOD / 2.0);
      rst_n = 1'b1;
      for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
        @(negedge clk);
        note_unknown();
      end

      // reset again mid-run, away from an edge
      #(HALF_PERIOD / 3.0);
    end

    $display("reset episodes: %0d, output bits: %0d, nonzero during reset: %0d",
             EPISODES, OUTPUT_BITS, nonzero_in_reset);
    $display("unknown_outputs = %0d", $countones(unknown_seen));

    // a known but wrong reset value voids the run
    if (nonzero_in_reset != 0) $fatal(1, "outputs not all 0 during reset");
    $finish;
  end

endmodule
