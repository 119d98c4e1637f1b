// Brings the fb domain's Gray count into the reference domain and gives the edges counted in
// each reference cycle. Two flops take the Gray word; its bits may be caught on either side of an
// edge, and because only one bit moves per edge every sample is a count that was, or is about to
// be, true. The counter must not wrap between two samples: WIDTH covers many edges a cycle.
module gray_sync #(
    parameter int WIDTH = 6
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray_in,
    output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] gray_ref;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_last;

  // Gray to binary: bit i is the parity of the Gray bits from i up
  always_comb begin
    for (int i = 0; i < WIDTH; i++) binary[i] = ^(gray_ref >> i);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta        <= '0;
      gray_ref    <= '0;
      binary_last <= '0;
      edges       <= '0;
    end else begin
      meta        <= gray_in;
      gray_ref    <= meta;
      binary_last <= binary;
      edges       <= binary - binary_last;
    end
  end

endmodule
