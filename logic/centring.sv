// Centring of the control voltage in lock. While the loop is locked the trim code steps by one at
// the end of every PERIOD_CYCLES window: up when the window comparator reports vctrl above its upper
// threshold, down when below the lower one, not at all in between. A step asked for past either end
// of the code is a range end, which the sequencer takes as a loss of lock. Held at PRESET whenever
// the loop is not running.
module centring #(
    parameter int WIDTH         = 7,
    parameter int PRESET        = 64,
    parameter int PERIOD_CYCLES = 16384
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             hold,
    input  logic             active,
    input  logic             hi_async,
    input  logic             lo_async,
    output logic [WIDTH-1:0] code,
    output logic             range_end,
    output logic             moved
);

  localparam logic [WIDTH-1:0] CODE_TOP = '1;
  localparam int PERIOD_WIDTH = $clog2(PERIOD_CYCLES);

  logic [             1:0] hi_sync;
  logic [             1:0] lo_sync;
  logic                    hi;
  logic                    lo;
  logic [PERIOD_WIDTH-1:0] cycle;
  logic                    decide;

  // Comparator outputs into the reference domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_sync <= '0;
      lo_sync <= '0;
    end else begin
      hi_sync <= {hi_sync[0], hi_async};
      lo_sync <= {lo_sync[0], lo_async};
    end
  end

  // Both high can only come from a broken comparator; neither way is stepped then.
  assign hi     = hi_sync[1] && !lo_sync[1];
  assign lo     = lo_sync[1] && !hi_sync[1];
  assign decide = cycle == PERIOD_WIDTH'(PERIOD_CYCLES - 1);
  assign moved  = code != WIDTH'(PRESET);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= WIDTH'(PRESET);
      cycle     <= '0;
      range_end <= 1'b0;
    end else begin
      range_end <= 1'b0;
      if (hold) begin
        code  <= WIDTH'(PRESET);
        cycle <= '0;
      end else if (!active) begin
        cycle <= '0;
      end else begin
        cycle <= cycle + 1'b1;
        if (decide) begin
          if (hi) begin
            if (code == CODE_TOP) range_end <= 1'b1;
            else code <= code + 1'b1;
          end else if (lo) begin
            if (code == '0) range_end <= 1'b1;
            else code <= code - 1'b1;
          end
        end
      end
    end
  end

endmodule
