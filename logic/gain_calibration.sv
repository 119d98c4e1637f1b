// Gain calibration and the release tap, from the fb counts at V1 and V2 in the chosen band. The
// count difference already carries Kvco/N, so code = round(CAL_K / dcount) - 8 holds Icp * Kvco / N
// without applying N again. The rounding is done by comparing 2 * CAL_K with dcount * (15 + 2j) for
// each step j, which needs no divider; a code outside 0..7 is clamped and flagged. The tap nearest
// the lock voltage comes from where the target count falls between the two counts.
module gain_calibration #(
    parameter int CAL_K        = 515,
    parameter int CODES        = 8,
    parameter int TAP_VMID     = 0,
    parameter int TAP_V1       = 1,
    parameter int TAP_V2       = 2,
    parameter int TARGET_COUNT = 256,
    parameter int COUNT_WIDTH  = 12
) (
    input  logic [COUNT_WIDTH-1:0] count_v1,
    input  logic [COUNT_WIDTH-1:0] count_v2,
    output logic [COUNT_WIDTH-1:0] dcount,
    output logic [            2:0] code,
    output logic                   clamped,
    output logic [            1:0] tap
);

  // Icp = Iu * (UNIT_OFFSET + code)
  localparam int UNIT_OFFSET = 8;
  localparam int PRODUCT_WIDTH = COUNT_WIDTH + 6;

  logic [PRODUCT_WIDTH-1:0] twice_k;
  logic [PRODUCT_WIDTH-1:0] threshold;
  logic [              3:0] steps;
  logic [  COUNT_WIDTH+1:0] offset_x4;
  logic [  COUNT_WIDTH+1:0] dcount_x3;
  logic                     rising;

  assign rising  = count_v2 > count_v1;
  assign dcount  = rising ? count_v2 - count_v1 : '0;
  assign twice_k = PRODUCT_WIDTH'(2 * CAL_K);

  // Steps met: round(CAL_K / dcount) >= UNIT_OFFSET + j
  always_comb begin
    steps = '0;
    for (int j = 0; j <= CODES; j++) begin
      threshold = PRODUCT_WIDTH'(dcount) * PRODUCT_WIDTH'(2 * (UNIT_OFFSET + j) - 1);
      if (twice_k >= threshold) steps = steps + 1'b1;
    end
  end

  // Clamp to the code range; a falling or flat count meets every step
  always_comb begin
    if (steps == 4'd0) begin
      code    = 3'd0;
      clamped = 1'b1;
    end else if (steps == 4'(CODES + 1)) begin
      code    = 3'(CODES - 1);
      clamped = 1'b1;
    end else begin
      code    = 3'(steps - 1'b1);
      clamped = 1'b0;
    end
  end

  // Nearest tap: the target's place between the V1 and V2 counts, in quarters
  assign offset_x4 = (COUNT_WIDTH + 2)'(TARGET_COUNT - count_v1) << 2;
  assign dcount_x3 = (COUNT_WIDTH + 2)'(dcount) * 3;

  always_comb begin
    if (offset_x4 < (COUNT_WIDTH + 2)'(dcount)) tap = 2'(TAP_V1);
    else if (offset_x4 > dcount_x3) tap = 2'(TAP_V2);
    else tap = 2'(TAP_VMID);
  end

endmodule
