// -----------------------------------------------------------------------------------------------------
// first_tb.sv   Model charge per period after EN
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

// The sequence of the first_periods deck: DAC at VREF + INPUT from the start, one strobe with EN low,
// EN once, and CLK from CLOCK_NS on. Prints "period = K CHARGE" for the K-th CLK period that starts
// after EN rises.
module first_tb #(
  parameter real VDD          = 3.3,
  parameter real INPUT        = 0.5,       // V about VREF
  parameter real PERIOD_NS    = 100.0,
  parameter real CLOCK_NS     = 600.0,     // first CLK rise
  parameter real STROBE_NS    = 600.0,     // SAMPLE rises
  parameter real STROBE_LEN   = 1000.0,    // ns
  parameter real EN_NS        = 1725.0,
  parameter int  PERIODS      = 30
);

  real  vref, dac, elec, i_elec, guard, rbk, hold;
  logic sample, en, clk;

  gs_channel #(`MODEL_PARAMETERS) dut (
    .vdda(VDD), .vddd(1.2), .ibias(5e-6), .vref(vref), .dac(dac),
    .sample(sample), .en(en), .clk(clk), .range_hi(1'b1),
    .elec(elec), .i_elec(i_elec), .guard(guard), .rbk(rbk), .hold(hold));

  gs_electrode electrode (.current(i_elec), .ce(vref), .elec(elec));

  // -----------------------------------------------------------------------------------------------------
  // stimulus
  // -----------------------------------------------------------------------------------------------------
  initial begin
    clk = 1'b0;
    #(CLOCK_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    vref   = VDD / 2;
    dac    = vref + INPUT;
    sample = 1'b0;
    en     = 1'b0;
    #(STROBE_NS) sample = 1'b1;
    #(STROBE_LEN) sample = 1'b0;
    #(EN_NS - STROBE_NS - STROBE_LEN) en = 1'b1;
  end

  // -----------------------------------------------------------------------------------------------------
  // charge
  // -----------------------------------------------------------------------------------------------------
  real charge, current_last, changed_at;

  function automatic real charge_now();
    charge_now = charge + current_last * ($realtime - changed_at) * 1e-9;
  endfunction

  initial begin
    charge       = 0.0;
    current_last = 0.0;
    changed_at   = 0.0;
  end

  always @(i_elec) begin
    charge       = charge_now();
    current_last = i_elec;
    changed_at   = $realtime;
  end

  // -----------------------------------------------------------------------------------------------------
  // periods
  // -----------------------------------------------------------------------------------------------------
  real start;
  int  index;

  initial begin
    if (!(EN_NS > STROBE_NS + STROBE_LEN)) begin
      $display("error: EN rises before the strobe ends");
      $fatal(1);
    end
    wait (en === 1'b1);
    @(posedge clk) start = charge_now();
    for (index = 1; index <= PERIODS; index = index + 1) begin
      @(posedge clk);
      $display("period = %0d %.9e", index, charge_now() - start);
      start = charge_now();
    end
    $finish;
  end

endmodule
