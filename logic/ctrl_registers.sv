// Register block on a synchronous bus in the reference domain: NDIV, STATUS and read-only views of
// the loop and the centring trim. A write of N outside the divider's range is refused, so N keeps
// its old value and the sticky write error is set; an accepted write restarts the sequencer on the
// edge that takes it, so STATUS never shows lock with the new N before the loop has locked to it.
// lol is set by a loss of lock, by a loop that never locked or by the centring trim's range end.
// Reads return the addressed register one cycle after reg_addr.
module ctrl_registers #(
    parameter int N_RESET       = 18,
    parameter int N_LOWEST      = 8,
    parameter int N_HIGHEST     = 31,
    parameter int DATA_WIDTH    = 16,
    parameter int COUNT_WIDTH   = 12,
    parameter int DIFF_WIDTH    = 12,
    parameter int TRIM_WIDTH    = 7
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic [                  2:0] reg_addr,
    input  logic [       DATA_WIDTH-1:0] reg_wdata,
    input  logic                         reg_we,
    output logic [       DATA_WIDTH-1:0] reg_rdata,
    output logic [                  4:0] ndiv,
    output logic                         restart,
    output logic                         lol,
    input  logic                         lock,
    input  logic                         lol_set,
    input  logic                         band_fail,
    input  logic                         cal_fail,
    input  logic [                  3:0] state,
    input  logic [                  2:0] band,
    input  logic [                  2:0] icp,
    input  logic                         cp_en,
    input  logic                         pre_en,
    input  logic [                  1:0] pre_sel,
    input  logic [      COUNT_WIDTH-1:0] dcount,
    input  logic signed [DIFF_WIDTH-1:0] difference,
    input  logic        [TRIM_WIDTH-1:0] trim
);

  localparam logic [2:0] ADDR_NDIV = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_LOOP = 3'd2;
  localparam logic [2:0] ADDR_CAL_COUNT = 3'd3;
  localparam logic [2:0] ADDR_LOCK_DIFF = 3'd4;
  localparam logic [2:0] ADDR_TRIM = 3'd5;
  localparam int STATUS_LOL = 1;
  localparam int STATUS_WRITE_ERROR = 4;

  logic write_error;
  logic ndiv_write;
  logic ndiv_valid;
  logic status_write;
  logic [DATA_WIDTH-1:0] status;
  logic [DATA_WIDTH-1:0] read_value;

  assign ndiv_write   = reg_we && reg_addr == ADDR_NDIV;
  assign status_write = reg_we && reg_addr == ADDR_STATUS;
  assign ndiv_valid   = reg_wdata >= DATA_WIDTH'(N_LOWEST) && reg_wdata <= DATA_WIDTH'(N_HIGHEST);
  assign restart      = ndiv_write && ndiv_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ndiv        <= 5'(N_RESET);
      lol         <= 1'b0;
      write_error <= 1'b0;
    end else begin
      // NDIV
      if (restart) ndiv <= reg_wdata[4:0];

      // Sticky flags: set wins over a clear in the same cycle
      if (lol_set) lol <= 1'b1;
      else if (status_write && reg_wdata[STATUS_LOL]) lol <= 1'b0;

      if (reg_we && (ndiv_write ? !ndiv_valid : !status_write)) write_error <= 1'b1;
      else if (status_write && reg_wdata[STATUS_WRITE_ERROR]) write_error <= 1'b0;
    end
  end

  // Read back
  assign status = DATA_WIDTH'({state, 3'b000, write_error, cal_fail, band_fail, lol, lock});

  always_comb begin
    case (reg_addr)
      ADDR_NDIV:      read_value = DATA_WIDTH'(ndiv);
      ADDR_STATUS:    read_value = status;
      ADDR_LOOP:      read_value = DATA_WIDTH'({cp_en, pre_en, 2'b00, pre_sel, 1'b0, icp, 1'b0, band});
      ADDR_CAL_COUNT: read_value = DATA_WIDTH'(dcount);
      ADDR_LOCK_DIFF: read_value = DATA_WIDTH'(difference);
      ADDR_TRIM:      read_value = DATA_WIDTH'(trim);
      default:        read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= read_value;
  end

endmodule
