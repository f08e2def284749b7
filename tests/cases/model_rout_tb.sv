// -----------------------------------------------------------------------------------------------------
// model_rout_tb.sv   Model current against V(ELEC) with HOLD at VREF
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

// CLK runs at 10 MHz with EN high and HOLD at VREF. Prints the mean current over 20 periods with ELEC
// at VREF - 0.3 V and then at VREF + 0.3 V.
module model_rout_tb;

  real  vref, dac, elec, i_elec, guard, rbk, hold;
  logic sample, en, clk;

  gs_channel #(`MODEL_PARAMETERS) dut (
    .vdda(3.3), .vddd(1.2), .ibias(5e-6), .vref(vref), .dac(dac),
    .sample(sample), .en(en), .clk(clk), .range_hi(1'b1),
    .elec(elec), .i_elec(i_elec), .guard(guard), .rbk(rbk), .hold(hold));

  real charge, current_last, changed_at, mark;

  function automatic real charge_now();
    charge_now = charge + current_last * ($realtime - changed_at) * 1e-9;
  endfunction

  always @(i_elec) begin
    charge       = charge_now();
    current_last = i_elec;
    changed_at   = $realtime;
  end

  initial begin
    clk = 1'b0;
    forever #50 clk = ~clk;
  end

  initial begin
    charge = 0.0; current_last = 0.0; changed_at = 0.0;
    vref = 1.65; elec = 1.35; dac = 1.65; sample = 1'b1; en = 1'b0;
    #1000 sample = 1'b0;
    #100 en = 1'b1;
    #1000 mark = charge_now();
    #2000 $display("i_low = %.9e", (charge_now() - mark) / 2e-6);
    elec = 1.95;
    #1000 mark = charge_now();
    #2000 $display("i_high = %.9e", (charge_now() - mark) / 2e-6);
    $finish;
  end

endmodule
