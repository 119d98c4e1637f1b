// Counts fb edges over a window of reference cycles, after a settling wait. A clear ends the window
// with no done and no count, so a window cut short by a restart never ends inside the next search.
module edge_window #(
    parameter int WINDOW_CYCLES = 256,
    parameter int SETTLE_CYCLES = 32,
    parameter int EDGE_WIDTH    = 6,
    parameter int COUNT_WIDTH   = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   clear,
    input  logic                   start,
    input  logic [ EDGE_WIDTH-1:0] edges,
    output logic                   done,
    output logic [COUNT_WIDTH-1:0] count
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES + SETTLE_CYCLES + 1);

  logic [TIMER_WIDTH-1:0] timer;
  logic                   busy;
  logic                   counting;

  assign counting = busy && (timer < TIMER_WIDTH'(WINDOW_CYCLES));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      timer <= '0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        busy  <= 1'b0;
        timer <= '0;
        count <= '0;
      end else if (start) begin
        busy  <= 1'b1;
        timer <= TIMER_WIDTH'(WINDOW_CYCLES + SETTLE_CYCLES - 1);
        count <= '0;
      end else if (busy) begin
        if (counting) count <= count + COUNT_WIDTH'(edges);
        if (timer == '0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          timer <= timer - 1'b1;
        end
      end
    end
  end

endmodule
