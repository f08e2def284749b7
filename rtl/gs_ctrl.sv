// -----------------------------------------------------------------------------------------------------
// gs_ctrl.sv   Clock, slot and enable controller of the channels
// -----------------------------------------------------------------------------------------------------
module gs_ctrl #(
  parameter int SLOT_CYCLES         = 640,
  parameter int LEAD_CYCLES         = 40,
  parameter int STROBE_CYCLES       = 20,
  parameter int GAP_CYCLES          = 2,
  parameter int CONVERT_LEAD_CYCLES = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] range_sel,
  input  logic [3:0] div_n,
  input  logic [7:0] chan_on,
  output logic       clk_sc,
  output logic       range_hi,
  output logic [2:0] slot,
  output logic [7:0] sample,
  output logic [7:0] rsel,
  output logic       convert,
  output logic [7:0] en
);

  localparam int SLOT_WIDTH    = $clog2(SLOT_CYCLES);
  localparam int CONVERT_AT    = SLOT_CYCLES - CONVERT_LEAD_CYCLES;
  localparam int HALF_WIDTH    = 17;
  localparam int HALF_500HZ    = 20000;
  localparam int HALF_100HZ    = 100000;
  // Five half-period ends after a strobe span two full CLK periods from any phase
  localparam int SETTLE_EDGES  = 5;

  localparam logic [1:0] RANGE_HIGH     = 2'd0;
  localparam logic [1:0] RANGE_500HZ    = 2'd1;
  localparam logic [1:0] RANGE_100HZ    = 2'd2;
  localparam logic [1:0] RANGE_RESERVED = 2'd3;

  localparam logic [1:0] WAIT   = 2'd0;
  localparam logic [1:0] LOAD   = 2'd1;
  localparam logic [1:0] SETTLE = 2'd2;
  localparam logic [1:0] READY  = 2'd3;

  // ===================================================================================================
  // Parameter rules
  // ===================================================================================================
  // The line needs a lead after SLOT moves, the strobe ends before CONVERT, CONVERT lies inside RSEL,
  // and RSEL opens in every slot
  if (LEAD_CYCLES < 1 || STROBE_CYCLES < 1 || GAP_CYCLES < 1) begin : bad_lengths
    $error("gs_ctrl: LEAD_CYCLES, STROBE_CYCLES and GAP_CYCLES must each be at least 1");
  end
  if (LEAD_CYCLES + STROBE_CYCLES > CONVERT_AT) begin : bad_strobe
    $error("gs_ctrl: the strobe must end by the convert point, SLOT_CYCLES - CONVERT_LEAD_CYCLES");
  end
  if (CONVERT_LEAD_CYCLES < GAP_CYCLES + 1) begin : bad_convert
    $error("gs_ctrl: CONVERT must lie inside RSEL, so CONVERT_LEAD_CYCLES must exceed GAP_CYCLES");
  end
  if (GAP_CYCLES > CONVERT_AT) begin : bad_select
    $error("gs_ctrl: RSEL must rise by the convert point, SLOT_CYCLES - CONVERT_LEAD_CYCLES");
  end
  if (2 * GAP_CYCLES >= SLOT_CYCLES) begin : bad_gap
    $error("gs_ctrl: RSEL must open in every slot, so 2 * GAP_CYCLES must be less than SLOT_CYCLES");
  end

  // ===================================================================================================
  // Reset synchronizer
  // ===================================================================================================
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ===================================================================================================
  // Slot sequencer
  // ===================================================================================================
  // Every slot output is registered from the same count, so all of them lag it by exactly one cycle.
  logic [SLOT_WIDTH-1:0] slot_count;
  logic [2:0]            slot_index;
  logic [7:0]            sample_next;
  logic [7:0]            rsel_next;
  logic                  strobe_window;
  logic                  select_window;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      slot_count <= '0;
      slot_index <= '0;
    end else if (slot_count == SLOT_WIDTH'(SLOT_CYCLES - 1)) begin
      slot_count <= '0;
      slot_index <= slot_index + 3'd1;
    end else begin
      slot_count <= slot_count + 1'b1;
    end

  assign strobe_window = slot_count >= SLOT_WIDTH'(LEAD_CYCLES) &&
                         slot_count <  SLOT_WIDTH'(LEAD_CYCLES + STROBE_CYCLES);
  assign select_window = slot_count >= SLOT_WIDTH'(GAP_CYCLES) &&
                         slot_count <  SLOT_WIDTH'(SLOT_CYCLES - GAP_CYCLES);

  always_comb begin
    sample_next = '0;
    rsel_next   = '0;
    sample_next[slot_index] = strobe_window;
    rsel_next[slot_index]   = select_window;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      slot    <= '0;
      sample  <= '0;
      rsel    <= '0;
      convert <= 1'b0;
    end else begin
      slot    <= slot_index;
      sample  <= sample_next;
      rsel    <= rsel_next;
      convert <= slot_count == SLOT_WIDTH'(CONVERT_AT);
    end

  // ===================================================================================================
  // Division request
  // ===================================================================================================
  logic       running;
  logic       changing;
  logic [1:0] active_range;
  logic [3:0] active_div;
  logic [3:0] request_div;
  logic       request_valid;
  logic       change_request;

  // Range 3 is reserved and keeps the division in force. N outside 1 to 10 is clamped.
  always_comb
    if (div_n == 4'd0)      request_div = 4'd1;
    else if (div_n > 4'd10) request_div = 4'd10;
    else                    request_div = div_n;

  assign request_valid  = range_sel != RANGE_RESERVED;
  assign change_request = running && request_valid &&
                          (range_sel != active_range || (range_sel == RANGE_HIGH && request_div != active_div));

  // ===================================================================================================
  // CLK divider
  // ===================================================================================================
  logic [HALF_WIDTH-1:0] half_count;
  logic [HALF_WIDTH-1:0] half_last;
  logic                  half_end;
  logic                  land;

  always_comb
    case (active_range)
      RANGE_500HZ: half_last = HALF_WIDTH'(HALF_500HZ - 1);
      RANGE_100HZ: half_last = HALF_WIDTH'(HALF_100HZ - 1);
      default:     half_last = HALF_WIDTH'(active_div) - 1'b1;
    endcase

  assign half_end = running && half_count == half_last;

  // A pending change lands only on a half-period end and one cycle after EN fell, so no runt phase
  assign land = changing && half_end;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running      <= 1'b0;
      changing     <= 1'b0;
      active_range <= RANGE_HIGH;
      active_div   <= 4'd1;
      half_count   <= '0;
      clk_sc       <= 1'b0;
      range_hi     <= 1'b0;
    end else if (!running) begin
      // CLK stays low until a valid range is selected
      if (request_valid) begin
        running      <= 1'b1;
        active_range <= range_sel;
        active_div   <= request_div;
        range_hi     <= (range_sel == RANGE_HIGH);
      end
    end else begin
      if (change_request) changing <= 1'b1;

      if (half_end) begin
        half_count <= '0;
        clk_sc     <= ~clk_sc;
      end else begin
        half_count <= half_count + 1'b1;
      end

      if (land) changing <= 1'b0;
      if (land && request_valid) begin
        active_range <= range_sel;
        active_div   <= request_div;
        range_hi     <= (range_sel == RANGE_HIGH);
      end
    end

  // ===================================================================================================
  // Channel enables
  // ===================================================================================================
  logic hold_off;

  assign hold_off = changing || change_request;

  // A channel qualifies only on a strobe that starts while no change is pending
  for (genvar k = 0; k < 8; k++) begin : channel
    logic [1:0] state;
    logic [2:0] edges;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        state <= WAIT;
        edges <= '0;
      end else if (hold_off) begin
        state <= WAIT;
        edges <= '0;
      end else
        case (state)
          WAIT:
            if (sample_next[k] && !sample[k]) state <= LOAD;
          LOAD:
            if (!sample_next[k] && sample[k]) begin
              state <= SETTLE;
              edges <= '0;
            end
          SETTLE:
            if (half_end) begin
              if (edges == 3'(SETTLE_EDGES - 1)) state <= READY;
              edges <= edges + 3'd1;
            end
          default: ;
        endcase

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) en[k] <= 1'b0;
      else          en[k] <= chan_on[k] && state == READY && !hold_off;
  end

endmodule
