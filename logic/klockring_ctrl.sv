// klockring's control logic, clocked by the 250 MHz reference. It finds the band and pump code for
// the programmed N, presets the filter near the lock voltage, releases the loop and watches lock.
// fb edges are counted in fb_clk's own domain and cross into the reference domain as a Gray code.
// In lock, a slow trim of the V-to-I's fixed current keeps vctrl inside the window comparator's
// dead band around Vmid.
// The parameters below are the design constants that the model uses too.
module klockring_ctrl #(
    parameter int BANDS              = 8,
    parameter int PUMP_CODES         = 8,
    parameter int BAND_RESET         = 4,
    parameter int CODE_RESET         = 4,
    parameter int N_RESET            = 18,
    parameter int N_LOWEST           = 8,
    parameter int N_HIGHEST          = 31,
    parameter int BAND_SEARCH_M      = 256,
    parameter int CAL_M              = 256,
    parameter int CAL_K              = 515,
    parameter int LOCK_WINDOW_CYCLES = 64,
    parameter int LOCK_WINDOWS       = 4,
    parameter int LOCK_TOLERANCE     = 1,
    parameter int LOL_THRESHOLD      = 2,
    parameter int PRESET_VMID        = 0,
    parameter int PRESET_V1          = 1,
    parameter int PRESET_V2          = 2,
    // 128 ns: about twice the filter preset's settling to 1 mV between taps
    parameter int SETTLE_CYCLES      = 32,
    // 8.2 us, about 2.7 times the specification's lock time
    parameter int ACQUIRE_CYCLES     = 2048,
    parameter int TRIM_WIDTH         = 7,
    parameter int TRIM_PRESET        = 64,
    // 65.5 us: over three time constants of the V-to-I's reference filter, so a step has settled
    // before the next decision
    parameter int TRIM_PERIOD_CYCLES = 16384,
    // 164 us after every reset and a restart with the trim moved: six and a half time constants of
    // that filter at the slow passives, which also covers its charge from zero after power-up
    parameter int TRIM_SETTLE_CYCLES = 40960,
    parameter int EDGE_WIDTH         = 6,
    parameter int COUNT_WIDTH        = 12,
    parameter int DIFF_WIDTH         = 12
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic [ 2:0] reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [ 4:0] ndiv,
    output logic [ 2:0] band,
    output logic [ 2:0] icp,
    output logic        cp_en,
    output logic        pre_en,
    output logic [ 1:0] pre_sel,
    output logic        lock,
    output logic        lol,
    output logic        band_fail,
    output logic        cal_fail,
    input  logic        centre_hi,
    input  logic        centre_lo,
    output logic [ 6:0] trim
);

  logic                         ref_rst_n;
  logic        [EDGE_WIDTH-1:0] fb_gray;
  logic        [EDGE_WIDTH-1:0] edges;
  logic                         restart;
  logic                         lock_lost;
  logic                         no_lock;
  logic                         running;
  logic        [           3:0] state;
  logic        [COUNT_WIDTH-1:0] dcount;
  logic signed [DIFF_WIDTH-1:0] difference;
  logic                         trim_end;
  logic                         trim_moved;

  reset_sync ref_reset (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .sync_rst_n(ref_rst_n)
  );

  fb_edge_counter #(
      .WIDTH(EDGE_WIDTH)
  ) fb_counter (
      .fb_clk(fb_clk),
      .rst_n (rst_n),
      .gray  (fb_gray)
  );

  gray_sync #(
      .WIDTH(EDGE_WIDTH)
  ) fb_sync (
      .clk    (ref_clk),
      .rst_n  (ref_rst_n),
      .gray_in(fb_gray),
      .edges  (edges)
  );

  ctrl_sequencer #(
      .BANDS        (BANDS),
      .BAND_RESET   (BAND_RESET),
      .CODE_RESET   (CODE_RESET),
      .PUMP_CODES   (PUMP_CODES),
      .TAP_VMID     (PRESET_VMID),
      .TAP_V1       (PRESET_V1),
      .TAP_V2       (PRESET_V2),
      .SEARCH_CYCLES(BAND_SEARCH_M),
      .CAL_CYCLES   (CAL_M),
      .CAL_K        (CAL_K),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .ACQUIRE_CYCLES(ACQUIRE_CYCLES),
      .TRIM_SETTLE_CYCLES(TRIM_SETTLE_CYCLES),
      .EDGE_WIDTH   (EDGE_WIDTH),
      .COUNT_WIDTH  (COUNT_WIDTH)
  ) sequencer (
      .clk      (ref_clk),
      .rst_n    (ref_rst_n),
      .edges    (edges),
      .restart  (restart),
      .lock     (lock),
      .lock_lost(lock_lost),
      .trim_end (trim_end),
      .trim_moved(trim_moved),
      .no_lock  (no_lock),
      .band     (band),
      .icp      (icp),
      .cp_en    (cp_en),
      .pre_en   (pre_en),
      .pre_sel  (pre_sel),
      .band_fail(band_fail),
      .cal_fail (cal_fail),
      .running  (running),
      .state    (state),
      .dcount   (dcount)
  );

  lock_detector #(
      .WINDOW_CYCLES (LOCK_WINDOW_CYCLES),
      .WINDOWS       (LOCK_WINDOWS),
      .TOLERANCE     (LOCK_TOLERANCE),
      .LOSS_THRESHOLD(LOL_THRESHOLD),
      .EDGE_WIDTH    (EDGE_WIDTH),
      .DIFF_WIDTH    (DIFF_WIDTH)
  ) lock_detect (
      .clk       (ref_clk),
      .rst_n     (ref_rst_n),
      .enable    (running),
      .edges     (edges),
      .lock      (lock),
      .lost      (lock_lost),
      .difference(difference)
  );

  ctrl_registers #(
      .N_RESET    (N_RESET),
      .N_LOWEST   (N_LOWEST),
      .N_HIGHEST  (N_HIGHEST),
      .DATA_WIDTH (16),
      .COUNT_WIDTH(COUNT_WIDTH),
      .DIFF_WIDTH (DIFF_WIDTH)
  ) registers (
      .clk       (ref_clk),
      .rst_n     (ref_rst_n),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_we    (reg_we),
      .reg_rdata (reg_rdata),
      .ndiv      (ndiv),
      .restart   (restart),
      .lol       (lol),
      .lock      (lock),
      .lol_set   (lock_lost || no_lock || trim_end),
      .band_fail (band_fail),
      .cal_fail  (cal_fail),
      .state     (state),
      .band      (band),
      .icp       (icp),
      .cp_en     (cp_en),
      .pre_en    (pre_en),
      .pre_sel   (pre_sel),
      .dcount    (dcount),
      .difference(difference),
      .trim      (trim)
  );

  centring #(
      .WIDTH        (TRIM_WIDTH),
      .PRESET       (TRIM_PRESET),
      .PERIOD_CYCLES(TRIM_PERIOD_CYCLES)
  ) centre (
      .clk      (ref_clk),
      .rst_n    (ref_rst_n),
      .hold     (!running),
      .active   (lock),
      .hi_async (centre_hi),
      .lo_async (centre_lo),
      .code     (trim),
      .range_end(trim_end),
      .moved    (trim_moved)
  );

endmodule
