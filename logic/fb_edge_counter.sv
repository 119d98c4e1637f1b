// Edge counter in the fb_clk domain. It counts rising edges of fb_clk in binary and presents the
// count as a registered Gray code, so that the reference domain can sample it at any time: only
// one bit changes per edge, and every bit comes from a flop of this clock.
module fb_edge_counter #(
    parameter int WIDTH = 6
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

  logic             fb_rst_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  reset_sync fb_reset (
      .clk       (fb_clk),
      .rst_n     (rst_n),
      .sync_rst_n(fb_rst_n)
  );

  assign count_next = count + 1'b1;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
