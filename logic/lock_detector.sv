// Lock and loss-of-lock detection on the running difference of fb and reference edges. While the
// pump runs, the difference gains the fb edges of each reference cycle less one, and it is never
// cleared, so a loop that slips a little in every window still adds up to a slip. Lock is declared
// when the difference has stayed within TOLERANCE of its value at the start of WINDOWS windows;
// once locked, a move of more than LOSS_THRESHOLD from its value at lock is a loss of lock.
module lock_detector #(
    parameter int WINDOW_CYCLES  = 64,
    parameter int WINDOWS        = 4,
    parameter int TOLERANCE      = 1,
    parameter int LOSS_THRESHOLD = 2,
    parameter int EDGE_WIDTH     = 6,
    parameter int DIFF_WIDTH     = 12
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         enable,
    input  logic        [EDGE_WIDTH-1:0] edges,
    output logic                         lock,
    output logic                         lost,
    output logic signed [DIFF_WIDTH-1:0] difference
);

  localparam logic signed [DIFF_WIDTH:0] DIFF_MAX = (DIFF_WIDTH + 1)'(2 ** (DIFF_WIDTH - 1) - 1);
  localparam logic signed [DIFF_WIDTH:0] DIFF_MIN = -(DIFF_WIDTH + 1)'(2 ** (DIFF_WIDTH - 1));
  localparam logic signed [DIFF_WIDTH:0] HOLD_LIMIT = (DIFF_WIDTH + 1)'(TOLERANCE);
  localparam logic signed [DIFF_WIDTH:0] LOSS_LIMIT = (DIFF_WIDTH + 1)'(LOSS_THRESHOLD);
  localparam int CYCLE_WIDTH = $clog2(WINDOW_CYCLES);
  localparam int HELD_WIDTH = $clog2(WINDOWS + 1);

  logic signed [  DIFF_WIDTH:0] step;
  logic signed [  DIFF_WIDTH:0] sum;
  logic signed [DIFF_WIDTH-1:0] difference_next;
  logic signed [DIFF_WIDTH-1:0] anchor;
  logic signed [  DIFF_WIDTH:0] departure;
  logic        [ CYCLE_WIDTH-1:0] cycle;
  logic        [  HELD_WIDTH-1:0] windows_held;

  // Running difference, saturating
  assign step = $signed((DIFF_WIDTH + 1)'(edges)) - (DIFF_WIDTH + 1)'(1);
  assign sum = (DIFF_WIDTH + 1)'(difference) + step;
  assign difference_next = sum > DIFF_MAX ? DIFF_WIDTH'(DIFF_MAX) : sum < DIFF_MIN ? DIFF_WIDTH'(DIFF_MIN) : DIFF_WIDTH'(sum);

  assign departure = (DIFF_WIDTH + 1)'(difference_next) - (DIFF_WIDTH + 1)'(anchor);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      difference   <= '0;
      anchor       <= '0;
      cycle        <= '0;
      windows_held <= '0;
      lock         <= 1'b0;
      lost         <= 1'b0;
    end else if (!enable) begin
      difference   <= '0;
      anchor       <= '0;
      cycle        <= '0;
      windows_held <= '0;
      lock         <= 1'b0;
      lost         <= 1'b0;
    end else begin
      difference <= difference_next;
      lost       <= 1'b0;

      // Acquisition: restart the count of held windows whenever the difference departs
      if (!lock) begin
        if (departure > HOLD_LIMIT || departure < -HOLD_LIMIT) begin
          anchor       <= difference_next;
          cycle        <= '0;
          windows_held <= '0;
        end else if (cycle == CYCLE_WIDTH'(WINDOW_CYCLES - 1)) begin
          cycle <= '0;
          if (windows_held == HELD_WIDTH'(WINDOWS - 1)) begin
            lock   <= 1'b1;
            anchor <= difference_next;
          end else begin
            windows_held <= windows_held + 1'b1;
          end
        end else begin
          cycle <= cycle + 1'b1;
        end

      // Hold: the anchor is the difference at lock
      end else if (departure > LOSS_LIMIT || departure < -LOSS_LIMIT) begin
        lock <= 1'b0;
        lost <= 1'b1;
      end
    end
  end

endmodule
