// -----------------------------------------------------------------------------------------------------
// ctrl_channel.sv   gs_ctrl for the channel bench under d_cosim
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Slots of 1 us keep the second strobe of channel 0 inside the bench's 14 us run. CLK starts one cycle
// into slot 0, and a lead of three cycles keeps its first edge clear of the strobe's charge window.
module ctrl_channel #(
  parameter int SLOT_CYCLES         = 20,
  parameter int LEAD_CYCLES         = 3,
  parameter int STROBE_CYCLES       = 15,
  parameter int GAP_CYCLES          = 1,
  parameter int CONVERT_LEAD_CYCLES = 2
) (
  // d_cosim passes one input and one output vector, the first listed node being the MSB
  input  logic [2:0] inputs,      // master clock, rst_n, request
  output logic [3:0] outputs      // CLK, RANGE, SAMPLE[0], EN[0]
);

  logic       clk_sc, range_hi;
  logic [7:0] sample, en;

  // request high asks for N = 2, low for N = 1
  gs_ctrl #(
    .SLOT_CYCLES         (SLOT_CYCLES),
    .LEAD_CYCLES         (LEAD_CYCLES),
    .STROBE_CYCLES       (STROBE_CYCLES),
    .GAP_CYCLES          (GAP_CYCLES),
    .CONVERT_LEAD_CYCLES (CONVERT_LEAD_CYCLES)
  ) ctrl (
    .clk(inputs[2]), .rst_n(inputs[1]), .range_sel(2'd0), .div_n(inputs[0] ? 4'd2 : 4'd1), .chan_on(8'h01),
    .clk_sc(clk_sc), .range_hi(range_hi), .slot(), .sample(sample), .rsel(), .convert(), .en(en));

  assign outputs = {clk_sc, range_hi, sample[0], en[0]};

endmodule
