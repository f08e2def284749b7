// -----------------------------------------------------------------------------------------------------
// ctrl_array.sv   gs_ctrl slot outputs for the array benches under d_cosim
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The bench runs the master clock at 5 MHz, so a slot of five cycles is 1 us and an eight-slot frame 8 us.
// SAMPLE then runs from 200 to 600 ns into its slot, after a lead that covers the line's settling, and
// the hold settles well inside the 400 ns strobe.
module ctrl_array #(
  parameter int SLOT_CYCLES         = 5,
  parameter int LEAD_CYCLES         = 1,
  parameter int STROBE_CYCLES       = 2,
  parameter int GAP_CYCLES          = 1,
  parameter int CONVERT_LEAD_CYCLES = 2
) (
  // d_cosim passes one input and one output vector, the first listed node being the MSB
  input  logic [1:0]  inputs,     // master clock, rst_n
  output logic [20:0] outputs     // SLOT[2:0], SAMPLE[7:0], RSEL[7:0], CONVERT, each MSB first, LINE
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

  // ===================================================================================================
  // Model DAC
  // ===================================================================================================
  // LINE high puts VREF + 0.5 V on the line, low VREF - 0.5 V. Frames 0 and 1 alternate from slot to slot
  // starting high, frame 2 alternates starting low, frame 3 stays high and every later frame low. The
  // frame count steps together with SLOT, so the line never visits another level at a frame boundary.
  logic [2:0] frame, frame_now;
  logic       wrapping;
  logic       line;

  always_ff @(posedge inputs[1] or negedge inputs[0])
    if (!inputs[0]) begin
      frame    <= '0;
      wrapping <= 1'b0;
    end else if (slot == 3'd7) begin
      wrapping <= 1'b1;
    end else if (wrapping && slot == 3'd0) begin
      wrapping <= 1'b0;
      frame    <= frame_now;
    end

  assign frame_now = (wrapping && slot == 3'd0 && frame != 3'd7) ? frame + 3'd1 : frame;

  always_comb
    case (frame_now)
      3'd0, 3'd1: line = ~slot[0];
      3'd2:       line = slot[0];
      3'd3:       line = 1'b1;
      default:    line = 1'b0;
    endcase

  assign outputs = {slot, sample, rsel, convert, line};

endmodule
