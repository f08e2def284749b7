// -----------------------------------------------------------------------------------------------------
// ctrl_tb.sv   Self-checking testbench of gs_ctrl around the channel model
// -----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_tb;

  // ===================================================================================================
  // Conditions
  // ===================================================================================================
  localparam real MASTER_NS       = 50.0;
  localparam real MASTER_HZ       = 20e6;
  localparam int  SLOT_CYCLES     = 640;
  localparam int  FRAME_CYCLES    = 8 * SLOT_CYCLES;
  localparam int  LEAD_CYCLES     = 40;
  localparam int  STROBE_CYCLES   = 20;
  localparam int  GAP_CYCLES      = 2;
  localparam int  CONVERT_LEAD    = 20;
  localparam int  CONVERT_AT      = SLOT_CYCLES - CONVERT_LEAD;
  localparam int  DAC_SETTLE      = 30;   // cycles, inside the lead
  localparam int  HISTORY         = 256;
  localparam int  MAX_PRINTED     = 500;

  localparam real VDDA      = 3.3;
  localparam real VDDD      = 1.2;
  localparam real IBIAS     = 5e-6;
  localparam real VREF      = 1.65;
  localparam real C_ARM     = 200e-15;
  localparam real C_RATIO   = 5e-15;      // Rout of 40 R
  localparam real POLE      = 0.05;
  localparam real R_SERIES  = 1e3;
  localparam real R_CT      = 200e3;
  localparam real C_DL      = 100e-12;
  localparam real TOLERANCE = 0.03;
  localparam real OFF_LIMIT = 0.01;

  localparam real LOW_SCALE = 0.2;

  function automatic real base_level(input int k);
    case (k)
      0: base_level =  0.50;
      1: base_level = -0.50;
      2: base_level =  0.35;
      3: base_level = -0.25;
      4: base_level =  0.20;
      5: base_level = -0.40;
      6: base_level =  0.30;
      default: base_level = -0.15;
    endcase
  endfunction

  // ===================================================================================================
  // Controller and channels
  // ===================================================================================================
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  gs_ctrl #(
    .SLOT_CYCLES         (SLOT_CYCLES),
    .LEAD_CYCLES         (LEAD_CYCLES),
    .STROBE_CYCLES       (STROBE_CYCLES),
    .GAP_CYCLES          (GAP_CYCLES),
    .CONVERT_LEAD_CYCLES (CONVERT_LEAD)
  ) dut (.*);

  always #(MASTER_NS / 2.0) clk = ~clk;

  real dac = VREF;
  real level [8];           // DAC level of each channel about VREF
  real charge_at_edge [8];  // charge into the electrode up to the last CLK rising edge

  for (genvar k = 0; k < 8; k++) begin : channel
    real elec = VREF;
    real i_elec, guard, rbk, hold;
    real charge = 0.0;
    real current = 0.0;
    real updated = 0.0;
    real v_dl = 0.0;

    gs_channel #(
      .C_ARM   (C_ARM),
      .C_RATIO (C_RATIO),
      .POLE    (POLE)
    ) model (
      .vdda(VDDA), .vddd(VDDD), .ibias(IBIAS), .vref(VREF), .dac(dac),
      .sample(sample[k]), .en(en[k]), .clk(clk_sc), .range_hi(range_hi),
      .elec(elec), .i_elec(i_elec), .guard(guard), .rbk(rbk), .hold(hold)
    );

    // Randles cell, exact for a current that is constant between updates
    task automatic advance();
      real step, decay;
      step    = ($realtime - updated) * 1e-9;
      decay   = $exp(-step / (R_CT * C_DL));
      v_dl    = v_dl * decay + current * R_CT * (1.0 - decay);
      charge  = charge + current * step;
      updated = $realtime;
    endtask

    always @(i_elec) begin
      advance();
      current = i_elec;
      elec    = VREF + R_SERIES * current + v_dl;
    end

    always @(posedge clk_sc) begin
      advance();
      elec              = VREF + R_SERIES * current + v_dl;
      charge_at_edge[k] = charge;
    end
  end

  // ===================================================================================================
  // Failure log
  // ===================================================================================================
  localparam int CHECK_ONE_HOT      = 0;
  localparam int CHECK_FIRST_STROBE = 1;
  localparam int CHECK_SLOT         = 2;
  localparam int CHECK_WIDTH        = 3;
  localparam int CHECK_REPEAT       = 4;
  localparam int CHECK_PHASE        = 5;
  localparam int CHECK_RATE         = 6;
  localparam int CHECK_EN_RISE      = 7;
  localparam int CHECK_EN_LATE      = 8;
  localparam int CHECK_EN_ALL       = 9;
  localparam int CHECK_EN_DROP      = 10;
  localparam int CHECK_CHAN_OFF     = 11;
  localparam int CHECK_LANDING      = 12;
  localparam int CHECK_RANGE_PIN    = 13;
  localparam int CHECK_CURRENT      = 14;
  localparam int CHECK_OFF_CURRENT  = 15;
  localparam int CHECK_RESERVED     = 16;
  localparam int CHECK_KNOWN        = 17;
  localparam int CHECK_SLOT_ORDER   = 18;
  localparam int CHECK_SLOT_LENGTH  = 19;
  localparam int CHECK_RSEL_ONE_HOT = 20;
  localparam int CHECK_RSEL_EDGES   = 21;
  localparam int CHECK_RSEL_GAP     = 22;
  localparam int CHECK_CONVERT      = 23;
  localparam int CHECK_CONVERT_ONCE = 24;
  localparam int CHECKS             = 25;

  string check_name [CHECKS] = '{
    "one-hot SAMPLE", "first strobe after reset", "strobe slot", "strobe width", "strobe repeat",
    "CLK phase length", "CLK rate", "EN rise", "EN delay", "EN after strobe",
    "EN drop at range change", "EN drop with chan_on", "range change landing", "RANGE pin",
    "current sign and size", "current with EN low", "reserved range", "known outputs",
    "SLOT order", "SLOT length", "one-hot RSEL", "RSEL edges", "RSEL break before make",
    "CONVERT position", "CONVERT once a slot"};

  int failures = 0;
  int runs [CHECKS];

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_PRINTED) $display("FAIL %t  %s", $realtime, what);
    else if (failures == MAX_PRINTED + 1) $display("FAIL further failures are counted but not printed");
  endtask

  // ===================================================================================================
  // Sequence state shared with the monitor
  // ===================================================================================================
  longint cycle = 0;
  longint release_cycle = -1;
  longint origin_cycle = -1;
  longint land_cycle = -1;
  longint request_cycle = -1;
  longint phase_start = -1;
  longint range_change_cycle = -1;
  longint en_zero_since = 0;
  longint chan_off_cycle [8];
  longint chan_on_cycle [8];
  longint last_rise [8];
  longint history_start [8][HISTORY];
  longint history_end [8][HISTORY];
  int     history_count [8];

  int     half_force = 1;
  int     half_pending = 0;
  logic   expect_range_hi = 1'b0;
  logic   range_hi_at_request = 1'b0;
  bit     clk_running = 1'b0;
  bit     prompt_reported = 1'b0;
  logic [7:0] off_watch = '0;
  bit     dac_due = 1'b1;
  longint dac_settled = 0;
  longint slot_change = -1;
  longint rsel_rise = -1;
  longint rsel_fall = -1;
  longint convert_rise = -1;
  int     converts_in_slot = 0;
  int     phases_in_force = 0;
  int     en_falls = 0;
  int     landings = 0;
  longint latency = -1;
  real    delay_min, delay_max;
  int     delay_count = 0;

  logic [2:0] slot_last = '0;
  logic [7:0] sample_last = '0;
  logic [7:0] rsel_last = '0;
  logic       convert_last = 1'b0;
  logic [7:0] en_last = '0;
  logic       clk_sc_last = 1'b0;
  logic       range_hi_last = 1'b0;

  always @(posedge clk) cycle++;

  function automatic int half_of(input logic [1:0] range_code, input logic [3:0] division);
    case (range_code)
      2'd1:    half_of = 20000;
      2'd2:    half_of = 100000;
      default: half_of = (division == 0) ? 1 : (division > 10) ? 10 : division;
    endcase
  endfunction

  // ===================================================================================================
  // Monitor, sampled between master clock edges
  // ===================================================================================================
  task automatic check_en_rise(input int k);
    longint start, stop, delay;
    int     oldest;
    bit     found;

    runs[CHECK_EN_RISE]++;
    if (!chan_on[k]) fail($sformatf("en[%0d] rose with chan_on[%0d] low", k, k));

    // a landing is seen only at the end of the first new phase
    if (half_pending != 0) begin
      fail($sformatf("en[%0d] rose during a range change, before a strobe of the new range", k));
      return;
    end

    // first strobe of the channel that started after the last change
    found  = 1'b0;
    oldest = (history_count[k] > HISTORY) ? history_count[k] - HISTORY : 0;
    for (int i = oldest; i < history_count[k]; i++)
      if (!found && history_start[k][i % HISTORY] > land_cycle) begin
        found = 1'b1;
        start = history_start[k][i % HISTORY];
        stop  = history_end[k][i % HISTORY];
      end

    if (!found) begin
      fail($sformatf("en[%0d] rose with no strobe of its channel since the %s", k,
                     landings == 0 ? "reset" : "range change"));
    end else if (stop < 0) begin
      fail($sformatf("en[%0d] rose during its strobe", k));
    end else if (oldest == 0 || start > history_start[k][oldest % HISTORY]) begin
      delay = cycle - stop;
      if (delay < 4 * half_force)
        fail($sformatf("en[%0d] rose %0d cycles after its strobe ended, two CLK periods are %0d", k,
                       delay, 4 * half_force));
      if (chan_on_cycle[k] < stop) begin
        runs[CHECK_EN_LATE]++;
        if (delay > 6 * half_force + 4)
          fail($sformatf("en[%0d] rose %0d cycles after its strobe ended, more than three CLK periods",
                         k, delay));
        if (delay_count == 0 || delay < delay_min * 2 * half_force) delay_min = real'(delay) / (2 * half_force);
        if (delay_count == 0 || delay > delay_max * 2 * half_force) delay_max = real'(delay) / (2 * half_force);
        delay_count++;
      end
    end
  endtask

  task automatic note_landing(input longint at);
    runs[CHECK_LANDING]++;
    land_cycle = at;
    landings++;
    latency = at - request_cycle;
    if (en_zero_since < 0 || en_zero_since > at - 1)
      fail($sformatf("CLK took the new division at %0d with EN high or less than a cycle after it fell", at));
    if (expect_range_hi != range_hi_at_request && range_change_cycle != at)
      fail($sformatf("RANGE changed at cycle %0d, the new division landed at %0d", range_change_cycle, at));
  endtask

  task automatic check_clk_toggle();
    longint length;
    if (!clk_running) begin
      clk_running = 1'b1;
      runs[CHECK_PHASE]++;
      if (cycle - release_cycle < half_force)
        fail($sformatf("first CLK phase after reset is %0d cycles, N is %0d", cycle - release_cycle, half_force));
    end else begin
      length = cycle - phase_start;
      runs[CHECK_PHASE]++;
      if (length == half_force) begin
        phases_in_force++;
      end else if (half_pending != 0 && length == half_pending) begin
        note_landing(phase_start);
        half_force      = half_pending;
        half_pending    = 0;
        phases_in_force = 1;
      end else if (half_pending != 0) begin
        fail($sformatf("CLK phase of %0d cycles while changing from %0d to %0d", length, half_force, half_pending));
      end else begin
        fail($sformatf("CLK phase of %0d cycles, the division in force is %0d", length, half_force));
      end
    end
    phase_start = cycle;
  endtask

  task automatic check_range_pin(input bit toggled);
    runs[CHECK_RANGE_PIN]++;
    range_change_cycle = cycle;
    if (range_hi !== expect_range_hi)
      fail($sformatf("RANGE went to %b, the requested range wants %b", range_hi, expect_range_hi));
    if (clk_running) begin
      if (!toggled) fail("RANGE changed away from a CLK edge");
      if (en_zero_since < 0 || en_zero_since > cycle - 1)
        fail("RANGE changed with EN high or less than a cycle after it fell");
    end else if (cycle - release_cycle > 4) begin
      fail("RANGE changed before CLK started, later than the start");
    end
  endtask

  // The DAC follows SLOT, and the line keeps the previous channel's level until it has settled
  task automatic update_dac();
    dac     = VREF + level[slot];
    dac_due = 1'b0;
  endtask

  // slot 0 of the first frame starts within 4 cycles of the reset release
  task automatic note_origin(input longint at);
    if (origin_cycle >= 0) return;
    origin_cycle = at;
    if (at <= release_cycle || at - release_cycle > 4)
      fail($sformatf("first slot started %0d cycles after reset release", at - release_cycle));
  endtask

  function automatic longint frame_position();
    frame_position = (origin_cycle < 0) ? -1 : (cycle - origin_cycle) % FRAME_CYCLES;
  endfunction

  task automatic check_slot();
    runs[CHECK_SLOT_ORDER]++;
    if (slot !== slot_last + 3'd1)
      fail($sformatf("SLOT went from %0d to %0d", slot_last, slot));
    if (frame_position() != slot * SLOT_CYCLES)
      fail($sformatf("SLOT %0d started outside its place in the frame", slot));

    runs[CHECK_SLOT_LENGTH]++;
    if (origin_cycle < 0 || cycle - (slot_change < 0 ? origin_cycle : slot_change) != SLOT_CYCLES)
      fail($sformatf("slot %0d lasted %0d cycles", slot_last, slot_change < 0 ? -1 : cycle - slot_change));
    slot_change = cycle;
    dac_settled = cycle + DAC_SETTLE;

    runs[CHECK_CONVERT_ONCE]++;
    if (converts_in_slot != 1)
      fail($sformatf("slot %0d held %0d CONVERT pulses", slot_last, converts_in_slot));
    converts_in_slot = 0;
  endtask

  task automatic check_rsel();
    runs[CHECK_RSEL_ONE_HOT]++;
    if ($countones(rsel) > 1) fail($sformatf("RSEL is %b, not one-hot", rsel));
    if (rsel != 0 && rsel != 8'(1) << slot) fail($sformatf("RSEL is %b in slot %0d", rsel, slot));

    for (int k = 0; k < 8; k++) begin
      if (rsel[k] && !rsel_last[k]) begin
        if (k == 0) note_origin(cycle - GAP_CYCLES);
        runs[CHECK_RSEL_EDGES]++;
        if (frame_position() != k * SLOT_CYCLES + GAP_CYCLES)
          fail($sformatf("RSEL[%0d] rose outside its slot less the gap", k));
        if (rsel_fall >= 0) begin
          runs[CHECK_RSEL_GAP]++;
          if (cycle - rsel_fall != 2 * GAP_CYCLES)
            fail($sformatf("RSEL[%0d] rose %0d cycles after the last RSEL fell", k, cycle - rsel_fall));
        end
        rsel_rise = cycle;
      end
      if (!rsel[k] && rsel_last[k]) begin
        runs[CHECK_RSEL_EDGES]++;
        if (frame_position() != (k + 1) * SLOT_CYCLES - GAP_CYCLES)
          fail($sformatf("RSEL[%0d] fell outside its slot less the gap", k));
        if (rsel_rise < 0 || cycle - rsel_rise != SLOT_CYCLES - 2 * GAP_CYCLES)
          fail($sformatf("RSEL[%0d] lasted %0d cycles", k, rsel_rise < 0 ? -1 : cycle - rsel_rise));
        rsel_fall = cycle;
      end
    end
  endtask

  // CONVERT samples RBK inside RSEL of its own slot, after the strobe
  task automatic check_convert();
    runs[CHECK_CONVERT]++;
    if (convert) begin
      if (frame_position() != slot * SLOT_CYCLES + CONVERT_AT)
        fail($sformatf("CONVERT in slot %0d outside its place", slot));
      if (rsel !== 8'(1) << slot || sample !== 8'h00)
        fail($sformatf("CONVERT in slot %0d with RSEL %b and SAMPLE %b", slot, rsel, sample));
      convert_rise = cycle;
      converts_in_slot++;
    end else if (convert_rise < 0 || cycle - convert_rise != 1) begin
      fail($sformatf("CONVERT lasted %0d cycles", convert_rise < 0 ? -1 : cycle - convert_rise));
    end
  endtask

  always @(negedge clk) if (release_cycle >= 0) begin : monitor
    bit toggled;

    if ({clk_sc, range_hi, slot, sample, rsel, convert, en} !==
        {clk_sc_last, range_hi_last, slot_last, sample_last, rsel_last, convert_last, en_last}) begin
      runs[CHECK_KNOWN]++;
      if ((^{clk_sc, range_hi, slot, sample, rsel, convert, en}) === 1'bx)
        fail($sformatf("an output is X or Z: %b %b %b %b %b %b %b", clk_sc, range_hi, slot, sample, rsel,
                       convert, en));

      // slots, readback selects and conversions
      if (rsel != rsel_last) check_rsel();
      if (slot != slot_last) check_slot();
      if (convert != convert_last) check_convert();

      // strobes
      if (sample != sample_last) begin
        runs[CHECK_ONE_HOT]++;
        if ($countones(sample) > 1) fail($sformatf("SAMPLE is %b, not one-hot", sample));
        for (int k = 0; k < 8; k++) begin
          if (sample[k] && !sample_last[k]) begin
            if (k == 0 && runs[CHECK_FIRST_STROBE] == 0) begin
              note_origin(cycle - LEAD_CYCLES);
              runs[CHECK_FIRST_STROBE]++;
              if (cycle - release_cycle > 4 + LEAD_CYCLES)
                fail($sformatf("first strobe %0d cycles after reset release", cycle - release_cycle));
            end
            runs[CHECK_SLOT]++;
            if (frame_position() != k * SLOT_CYCLES + LEAD_CYCLES)
              fail($sformatf("strobe of channel %0d outside its place in the slot", k));
            if (slot !== k || cycle < dac_settled)
              fail($sformatf("strobe of channel %0d in slot %0d before the DAC line settled", k, slot));
            if (last_rise[k] >= 0) begin
              runs[CHECK_REPEAT]++;
              if (cycle - last_rise[k] != FRAME_CYCLES)
                fail($sformatf("strobes of channel %0d are %0d cycles apart", k, cycle - last_rise[k]));
            end
            last_rise[k] = cycle;
            history_start[k][history_count[k] % HISTORY] = cycle;
            history_end[k][history_count[k] % HISTORY]   = -1;
            history_count[k]++;
          end
          if (!sample[k] && sample_last[k]) begin
            runs[CHECK_WIDTH]++;
            if (cycle - last_rise[k] != STROBE_CYCLES)
              fail($sformatf("strobe of channel %0d lasted %0d cycles", k, cycle - last_rise[k]));
            history_end[k][(history_count[k] - 1) % HISTORY] = cycle;
          end
        end
      end

      // CLK before EN, so that a landing is known
      toggled = (clk_sc !== clk_sc_last);
      if (toggled) check_clk_toggle();

      // enables
      if (en != en_last) begin
        for (int k = 0; k < 8; k++) begin
          if (en[k] && !en_last[k]) check_en_rise(k);
          if (!en[k] && en_last[k]) en_falls++;
        end
        if (en == 0) en_zero_since = cycle;
        else         en_zero_since = -1;
      end

      if (range_hi !== range_hi_last) check_range_pin(toggled);

      slot_last     = slot;
      sample_last   = sample;
      rsel_last     = rsel;
      convert_last  = convert;
      en_last       = en;
      clk_sc_last   = clk_sc;
      range_hi_last = range_hi;
    end

    // EN must follow chan_on down and a range request at once
    if (off_watch != 0)
      for (int k = 0; k < 8; k++)
        if (off_watch[k] && cycle >= chan_off_cycle[k] + 2) begin
          runs[CHECK_CHAN_OFF]++;
          if (en[k]) fail($sformatf("en[%0d] still high 2 cycles after chan_on[%0d] fell", k, k));
          off_watch[k] = 1'b0;
        end
    if (half_pending != 0 && !prompt_reported && cycle >= request_cycle + 2) begin
      runs[CHECK_EN_DROP]++;
      if (en != 0) fail("EN still high 2 cycles after a range change was requested");
      prompt_reported = 1'b1;
    end

    // the line reaches the new level DAC_SETTLE cycles after SLOT moved
    if (cycle >= dac_settled && (dac_due || cycle == dac_settled)) update_dac();
  end

  // ===================================================================================================
  // Sequence steps
  // ===================================================================================================
  int sign = 1;
  real worst_error;

  task automatic set_levels(input logic [1:0] range_code);
    for (int k = 0; k < 8; k++)
      level[k] = sign * base_level(k) * ((range_code == 2'd0) ? 1.0 : LOW_SCALE);
    dac_due = 1'b1;
  endtask

  task automatic set_chan_on(input logic [7:0] value);
    @(negedge clk);
    #5;
    for (int k = 0; k < 8; k++) begin
      if (chan_on[k] && !value[k]) begin
        chan_off_cycle[k] = cycle;
        off_watch[k]      = 1'b1;
      end
      if (!chan_on[k] && value[k]) begin
        chan_on_cycle[k]  = cycle;
        chan_off_cycle[k] = -1;
      end
    end
    chan_on = value;
  endtask

  // Each request flips the sign of every level, so a HOLD left from before the change is wrong
  task automatic request(input logic [1:0] range_code, input logic [3:0] division);
    int half;
    @(negedge clk);
    #5;
    sign      = -sign;
    range_sel = range_code;
    div_n     = division;
    set_levels(range_code);
    half = half_of(range_code, division);
    if (half != half_force || half_pending != 0) begin
      half_pending        = half;
      request_cycle       = cycle;
      expect_range_hi     = (range_code == 2'd0);
      range_hi_at_request = range_hi;
      prompt_reported     = 1'b0;
      delay_count         = 0;
    end
  endtask

  task automatic wait_landing();
    longint limit;
    limit = 2 * half_force + 2 * half_pending + 8;
    for (longint i = 0; i < limit && half_pending != 0; i++) @(negedge clk);
    if (half_pending != 0) begin
      fail($sformatf("the change from N %0d to %0d did not land", half_force, half_pending));
      half_pending = 0;
    end
  endtask

  task automatic wait_enables();
    longint limit;
    runs[CHECK_EN_ALL]++;
    limit = land_cycle + FRAME_CYCLES + STROBE_CYCLES + 6 * half_force + 8 - cycle;
    if (limit < 8) limit = 8;
    for (longint i = 0; i < limit && (en & chan_on) != chan_on; i++) @(negedge clk);
    for (int k = 0; k < 8; k++)
      if (chan_on[k] && !en[k]) fail($sformatf("en[%0d] did not rise after the strobe and two CLK periods", k));
  endtask

  // CLK rising edges, waited for by a count of master cycles
  int  clk_rises = 0;
  real clk_rise_time = 0.0;

  always @(posedge clk_sc) begin
    clk_rises++;
    clk_rise_time = $realtime;
  end

  task automatic wait_clk_rises(input int count, output bit seen);
    int     target;
    longint limit;
    target = clk_rises + count;
    limit  = (longint'(count) + 1) * 2 * half_force + 8;
    for (longint i = 0; i < limit && clk_rises < target; i++) @(negedge clk);
    seen = (clk_rises >= target);
  endtask

  // Mean current over whole CLK periods against G (Vdac - VREF)
  task automatic measure(input int settle, input int periods);
    real    start_charge [8];
    real    start_time, span, frequency, expected, measured, error;
    logic [7:0] en_start;
    int     en_falls_start;
    bit     seen;

    wait_clk_rises(settle + 1, seen);
    if (!seen) begin
      fail($sformatf("CLK stopped at N %0d", half_force));
      return;
    end
    start_time     = clk_rise_time;
    en_start       = en;
    en_falls_start = en_falls;
    for (int k = 0; k < 8; k++) start_charge[k] = charge_at_edge[k];

    wait_clk_rises(periods, seen);
    if (!seen) begin
      fail($sformatf("CLK stopped at N %0d", half_force));
      return;
    end
    span      = (clk_rise_time - start_time) * 1e-9;
    frequency = MASTER_HZ / (2.0 * half_force);
    worst_error = 0.0;

    runs[CHECK_RATE]++;
    if (phases_in_force < 8)
      fail($sformatf("only %0d CLK phases seen at N %0d", phases_in_force, half_force));
    if ($abs(span * frequency - periods) > 1e-6)
      fail($sformatf("%0d CLK periods took %.6g s, expected %.6g s", periods, span, periods / frequency));

    for (int k = 0; k < 8; k++) begin
      expected = frequency * C_ARM * level[k];
      measured = (charge_at_edge[k] - start_charge[k]) / span;
      if (en_start[k] && en[k] && en_falls == en_falls_start) begin
        runs[CHECK_CURRENT]++;
        error = (measured - expected) / expected;
        if ($abs(error) > $abs(worst_error)) worst_error = error;
        if (measured * expected <= 0.0 || $abs(error) > TOLERANCE)
          fail($sformatf("channel %0d carries %.4g A, expected %.4g A", k, measured, expected));
      end else if (!chan_on[k]) begin
        runs[CHECK_OFF_CURRENT]++;
        if ($abs(measured) > OFF_LIMIT * $abs(expected))
          fail($sformatf("channel %0d carries %.4g A with EN low", k, measured));
      end else begin
        fail($sformatf("channel %0d lost EN during the current measurement", k));
      end
    end
  endtask

  task automatic report_step(input string name);
    string change;
    if (landings == 0) change = "start from reset";
    else               change = $sformatf("change landed after %.2f us", latency * MASTER_NS * 1e-3);
    $display("%-14s CLK period %8.1f us, %-31s EN %4.2f to %4.2f CLK periods after the strobe, worst current error %5.2f %%",
             name, 2 * half_force * MASTER_NS * 1e-3, {change, ","},
             delay_count ? delay_min : 0.0, delay_count ? delay_max : 0.0, 100.0 * worst_error);
  endtask

  task automatic change_step(input string name, input logic [1:0] range_code, input logic [3:0] division,
                             input int settle, input int periods);
    request(range_code, division);
    wait_landing();
    wait_enables();
    measure(settle, periods);
    report_step(name);
  endtask

  // ===================================================================================================
  // Sequence
  // ===================================================================================================
  initial begin
    $timeformat(-6, 3, " us", 12);
    for (int k = 0; k < 8; k++) begin
      chan_off_cycle[k] = -1;
      chan_on_cycle[k]  = -1;
      last_rise[k]      = -1;
      history_count[k]  = 0;
    end
    for (int i = 0; i < CHECKS; i++) runs[i] = 0;

    // reset into 10 MHz with channel 3 off
    set_levels(2'd0);
    range_sel       = 2'd0;
    div_n           = 4'd1;
    half_force      = half_of(range_sel, div_n);
    expect_range_hi = 1'b1;
    set_chan_on(8'hf7);
    repeat (10) @(negedge clk);
    #5;
    rst_n         = 1'b1;
    release_cycle = cycle;
    land_cycle    = cycle;
    request_cycle = cycle;

    wait_enables();
    measure(4, 32);
    report_step("10 MHz (N 1)");

    // a channel turned on late, and two turned off and on
    set_chan_on(8'hff);
    wait_enables();
    set_chan_on(8'hbd);
    repeat (20) @(negedge clk);
    measure(4, 32);
    set_chan_on(8'hff);
    wait_enables();

    // high-range divisions, then both low ranges
    change_step("5 MHz (N 2)", 2'd0, 4'd2, 4, 32);
    change_step("1 MHz (N 10)", 2'd0, 4'd10, 4, 16);
    change_step("500 Hz", 2'd1, 4'd10, 1, 2);
    change_step("100 Hz", 2'd2, 4'd10, 1, 2);

    // a second request before the first has landed
    request(2'd1, 4'd1);
    repeat (200) @(negedge clk);
    change_step("10 MHz (N 1)", 2'd0, 4'd1, 4, 32);

    // the reserved range keeps the division, even when N changes under it
    begin
      int falls, landed;
      runs[CHECK_RESERVED]++;
      falls  = en_falls;
      landed = landings;
      @(negedge clk);
      #5;
      range_sel = 2'd3;
      repeat (1000) @(negedge clk);
      #5;
      div_n = 4'd5;
      repeat (1000) @(negedge clk);
      #5;
      div_n = 4'd1;
      repeat (1000) @(negedge clk);
      #5;
      range_sel = 2'd0;
      repeat (1000) @(negedge clk);
      if (en_falls != falls || half_pending != 0 || landings != landed)
        fail("the reserved range moved EN or the division");
    end

    // every check must have run
    for (int i = 0; i < CHECKS; i++)
      if (runs[i] == 0) fail($sformatf("check '%s' never ran", check_name[i]));

    $display("strobes %0d, CLK phases %0d, EN rises %0d, range changes %0d, current checks %0d",
             runs[CHECK_SLOT], runs[CHECK_PHASE], runs[CHECK_EN_RISE], landings, runs[CHECK_CURRENT]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
