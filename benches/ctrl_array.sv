// -----------------------------------------------------------------------------------------------------
// ctrl_array.sv   gs_ctrl slot outputs for the array benches under d_cosim
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Slots of 1 us keep an eight-slot frame to 8 us of simulation. The lead of 300 ns covers the line's
// settling, and the hold settles well inside the 300 ns strobe.
module ctrl_array #(
  parameter int SLOT_CYCLES         = 20,
  parameter int LEAD_CYCLES         = 6,
  parameter int STROBE_CYCLES       = 6,
  parameter int GAP_CYCLES          = 1,
  parameter int CONVERT_LEAD_CYCLES = 2
) (
  // d_cosim passes one input and one output vector, the first listed node being the MSB
  input  logic [1:0]  inputs,     // master clock, rst_n
  output logic [19:0] outputs     // SLOT[2:0], SAMPLE[7:0], RSEL[7:0], CONVERT, each MSB first
);

  logic [2:0] slot;
  logic [7:0] sample, rsel;
  logic       convert;

  // high range at N = 1, every channel on
  gs_ctrl #(
    .SLOT_CYCLES         (SLOT_CYCLES),
    .LEAD_CYCLES         (LEAD_CYCLES),
    .STROBE_CYCLES       (STROBE_CYCLES),
    .GAP_CYCLES          (GAP_CYCLES),
    .CONVERT_LEAD_CYCLES (CONVERT_LEAD_CYCLES)
  ) ctrl (
    .clk(inputs[1]), .rst_n(inputs[0]), .range_sel(2'd0), .div_n(4'd1), .chan_on(8'hff),
    .clk_sc(), .range_hi(), .slot(slot), .sample(sample), .rsel(rsel), .convert(convert), .en());

  assign outputs = {slot, sample, rsel, convert};

endmodule
