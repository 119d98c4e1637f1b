// Start-up sequencer: band search, gain calibration, preset and release of the loop. Band search
// counts fb over a window at Vmid in every band, then takes the band whose count is nearest the
// target and counts it at V1 and V2; a band whose V1..V2 counts do not hold the target is set aside
// and the next nearest is tried, and when none is left band_fail holds the pump off. The V1 and V2
// counts of the band found set the pump code and the release tap; the preset and the PFD's reset
// are released together. A loss of lock, a loop still unlocked ACQUIRE_CYCLES after its release
// (vctrl held at a rail, for one), the centring trim's range end or a new N starts again from band
// search, on the restart's own edge: the pump stops, the preset returns, the lock detector and the
// centring trim are held and the edge window drops a count in progress. The trim returns to its
// preset on every reset and restart, but the fixed legs follow it through the V-to-I's reference
// filter, which after a reset may still hold any old code or be charging from power-up, so every
// reset, and a restart that finds the trim moved, waits TRIM_SETTLE_CYCLES before band search.
module ctrl_sequencer #(
    parameter int BANDS         = 8,
    parameter int BAND_RESET    = 4,
    parameter int CODE_RESET    = 4,
    parameter int PUMP_CODES    = 8,
    parameter int TAP_VMID      = 0,
    parameter int TAP_V1        = 1,
    parameter int TAP_V2        = 2,
    parameter int SEARCH_CYCLES = 256,
    parameter int CAL_CYCLES    = 256,
    parameter int CAL_K         = 515,
    parameter int SETTLE_CYCLES = 32,
    parameter int ACQUIRE_CYCLES = 2048,
    parameter int TRIM_SETTLE_CYCLES = 40960,
    parameter int EDGE_WIDTH    = 6,
    parameter int COUNT_WIDTH   = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [ EDGE_WIDTH-1:0] edges,
    input  logic                   restart,
    input  logic                   lock,
    input  logic                   lock_lost,
    input  logic                   trim_end,
    input  logic                   trim_moved,
    output logic                   no_lock,
    output logic [            2:0] band,
    output logic [            2:0] icp,
    output logic                   cp_en,
    output logic                   pre_en,
    output logic [            1:0] pre_sel,
    output logic                   band_fail,
    output logic                   cal_fail,
    output logic                   running,
    output logic [            3:0] state,
    output logic [COUNT_WIDTH-1:0] dcount
);

  localparam logic [3:0] HOLD = 4'd0;
  localparam logic [3:0] SEARCH_START = 4'd1;
  localparam logic [3:0] SEARCH_MID = 4'd2;
  localparam logic [3:0] PICK = 4'd3;
  localparam logic [3:0] SPAN_V1 = 4'd4;
  localparam logic [3:0] SPAN_V2 = 4'd5;
  localparam logic [3:0] CALIBRATE = 4'd6;
  localparam logic [3:0] PRESET = 4'd7;
  localparam logic [3:0] RUN = 4'd8;
  localparam logic [3:0] NO_BAND = 4'd9;
  localparam logic [3:0] TRIM_WAIT = 4'd10;

  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam int ACQUIRE_WIDTH = $clog2(ACQUIRE_CYCLES + 1);
  localparam int TRIM_WAIT_WIDTH = $clog2(TRIM_SETTLE_CYCLES + 1);

  // The V1 and V2 counts serve both the span check and calibration, so CAL_CYCLES must equal
  // SEARCH_CYCLES (both 256 in the design constants).
  localparam int WINDOW_CYCLES = SEARCH_CYCLES;

  logic                   restarting;
  logic                   window_start;
  logic                   window_done;
  logic [COUNT_WIDTH-1:0] window_count;
  logic [COUNT_WIDTH-1:0] mid_count       [BANDS];
  logic [      BANDS-1:0] set_aside;
  logic [COUNT_WIDTH-1:0] count_v1;
  logic [COUNT_WIDTH-1:0] count_v2;
  logic [ SETTLE_WIDTH-1:0] settle;
  logic [ACQUIRE_WIDTH-1:0] acquire;
  logic                     locked_once;
  logic [TRIM_WAIT_WIDTH-1:0] trim_wait;

  logic [            2:0] nearest;
  logic                   any_left;
  logic [COUNT_WIDTH-1:0] distance;
  logic [COUNT_WIDTH-1:0] best_distance;
  logic                   span_holds;

  logic [COUNT_WIDTH-1:0] cal_dcount;
  logic [            2:0] cal_code;
  logic                   cal_clamped;
  logic [            1:0] cal_tap;

  edge_window #(
      .WINDOW_CYCLES(WINDOW_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .EDGE_WIDTH   (EDGE_WIDTH),
      .COUNT_WIDTH  (COUNT_WIDTH)
  ) window (
      .clk  (clk),
      .rst_n(rst_n),
      .clear(restarting),
      .start(window_start),
      .edges(edges),
      .done (window_done),
      .count(window_count)
  );

  gain_calibration #(
      .CAL_K       (CAL_K),
      .CODES       (PUMP_CODES),
      .TAP_VMID    (TAP_VMID),
      .TAP_V1      (TAP_V1),
      .TAP_V2      (TAP_V2),
      .TARGET_COUNT(CAL_CYCLES),
      .COUNT_WIDTH (COUNT_WIDTH)
  ) calibration (
      .count_v1(count_v1),
      .count_v2(count_v2),
      .dcount  (cal_dcount),
      .code    (cal_code),
      .clamped (cal_clamped),
      .tap     (cal_tap)
  );

  // Nearest band not yet set aside
  always_comb begin
    nearest       = '0;
    any_left      = 1'b0;
    best_distance = '1;
    distance      = '0;
    for (int b = 0; b < BANDS; b++) begin
      distance = mid_count[b] > COUNT_WIDTH'(SEARCH_CYCLES) ? mid_count[b] - COUNT_WIDTH'(SEARCH_CYCLES)
                                                           : COUNT_WIDTH'(SEARCH_CYCLES) - mid_count[b];
      if (!set_aside[b] && (!any_left || distance < best_distance)) begin
        nearest       = 3'(b);
        best_distance = distance;
        any_left      = 1'b1;
      end
    end
  end

  assign span_holds = count_v1 <= COUNT_WIDTH'(CAL_CYCLES) && count_v2 >= COUNT_WIDTH'(CAL_CYCLES);
  assign no_lock    = state == RUN && !locked_once && !lock && acquire == ACQUIRE_WIDTH'(ACQUIRE_CYCLES);
  assign restarting = restart || (state == RUN && (lock_lost || no_lock || trim_end));
  assign running    = state == RUN && !restarting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= HOLD;
      band         <= 3'(BAND_RESET);
      icp          <= 3'(CODE_RESET);
      cp_en        <= 1'b0;
      pre_en       <= 1'b1;
      pre_sel      <= 2'(TAP_VMID);
      band_fail    <= 1'b0;
      cal_fail     <= 1'b0;
      dcount       <= '0;
      window_start <= 1'b0;
      set_aside    <= '0;
      count_v1     <= '0;
      count_v2     <= '0;
      settle       <= '0;
      acquire      <= '0;
      locked_once  <= 1'b0;
      trim_wait    <= TRIM_WAIT_WIDTH'(TRIM_SETTLE_CYCLES);
      for (int b = 0; b < BANDS; b++) mid_count[b] <= '0;
    end else begin
      window_start <= 1'b0;

      if (restarting) begin
        state <= trim_moved || state == HOLD || state == TRIM_WAIT ? TRIM_WAIT : SEARCH_START;
        trim_wait <= TRIM_WAIT_WIDTH'(TRIM_SETTLE_CYCLES);
        cp_en <= 1'b0;
        pre_en <= 1'b1;
        pre_sel <= 2'(TAP_VMID);
      end else begin
        case (state)
          HOLD: state <= TRIM_WAIT;

          // Band search at Vmid, pump off and preset on
          SEARCH_START: begin
            cp_en        <= 1'b0;
            pre_en       <= 1'b1;
            pre_sel      <= 2'(TAP_VMID);
            band_fail    <= 1'b0;
            cal_fail     <= 1'b0;
            set_aside    <= '0;
            band         <= '0;
            window_start <= 1'b1;
            state        <= SEARCH_MID;
          end

          SEARCH_MID:
          if (window_done) begin
            mid_count[band] <= window_count;
            if (band == 3'(BANDS - 1)) begin
              state <= PICK;
            end else begin
              band         <= band + 1'b1;
              window_start <= 1'b1;
            end
          end

          PICK:
          if (!any_left) begin
            band      <= 3'(BAND_RESET);
            band_fail <= 1'b1;
            state     <= NO_BAND;
          end else begin
            band         <= nearest;
            pre_sel      <= 2'(TAP_V1);
            window_start <= 1'b1;
            state        <= SPAN_V1;
          end

          // Span of the nearest band; these counts are also the calibration's
          SPAN_V1:
          if (window_done) begin
            count_v1     <= window_count;
            pre_sel      <= 2'(TAP_V2);
            window_start <= 1'b1;
            state        <= SPAN_V2;
          end

          SPAN_V2:
          if (window_done) begin
            count_v2 <= window_count;
            state    <= CALIBRATE;
          end

          CALIBRATE:
          if (span_holds) begin
            icp      <= cal_code;
            cal_fail <= cal_clamped;
            dcount   <= cal_dcount;
            pre_sel  <= cal_tap;
            settle   <= SETTLE_WIDTH'(SETTLE_CYCLES);
            state    <= PRESET;
          end else begin
            set_aside[band] <= 1'b1;
            pre_sel         <= 2'(TAP_VMID);
            state           <= PICK;
          end

          // Release the preset and the PFD's reset together
          PRESET:
          if (settle == '0) begin
            pre_en      <= 1'b0;
            cp_en       <= 1'b1;
            acquire     <= '0;
            locked_once <= 1'b0;
            state       <= RUN;
          end else begin
            settle <= settle - 1'b1;
          end

          // Acquisition time limit
          RUN:
          if (lock) locked_once <= 1'b1;
          else if (!locked_once) acquire <= acquire + 1'b1;

          // The fixed legs settle back to the preset trim
          TRIM_WAIT:
          if (trim_wait == '0) state <= SEARCH_START;
          else trim_wait <= trim_wait - 1'b1;

          NO_BAND: begin
            cp_en   <= 1'b0;
            pre_en  <= 1'b1;
            pre_sel <= 2'(TAP_VMID);
          end

          default: state <= SEARCH_START;
        endcase
      end
    end
  end

endmodule
