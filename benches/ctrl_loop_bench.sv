`timescale 1ns / 1fs

// klockring_ctrl in the loop bench's settling run, inside ngspice through d_cosim. The logic is held
// in reset for a few reference cycles and then takes, once, the state that band search and gain
// calibration leave (PRESET with its settle count, band, pump code, release tap, counts and N), as
// the analog takes its initial conditions. From there it releases the loop and judges lock itself.
module ctrl_loop_bench #(
    parameter int  NDIV         = 18,
    parameter int  BAND         = 4,
    parameter int  ICP          = 4,
    parameter int  PRE_SEL      = 0,
    parameter int  COUNT_V1     = 0,
    parameter int  COUNT_V2     = 0,
    parameter int  SETTLE       = 32,
    parameter int  RESET_CYCLES = 3,
    // The load comes at a fixed time early in the reset, not at a reference edge, so that the
    // oscillator's phase before the release does not depend on the reference's delay, and before the
    // reset's Vmid preset has moved the filter away from its initial conditions.
    parameter real LOAD_NS      = 0.5
) (
    input  logic ref_clk,
    input  logic fb_clk,
    // Control outputs leave inverted: each control pin is driven through one of the kit's inverters
    output logic cp_en_n,
    output logic pre_en_n,
    output logic s0_n,
    output logic s1_n,
    output logic b0_n,
    output logic b1_n,
    output logic b2_n,
    output logic c0_n,
    output logic c1_n,
    output logic c2_n,
    output logic n0_n,
    output logic n1_n,
    output logic n2_n,
    output logic n3_n,
    output logic n4_n,
    output logic lock,
    output logic lol
);

  localparam logic [3:0] PRESET = 4'd7;

  logic        rst_n;
  logic [15:0] reg_rdata;
  logic [ 4:0] ndiv;
  logic [ 2:0] band;
  logic [ 2:0] icp;
  logic        cp_en;
  logic        pre_en;
  logic [ 1:0] pre_sel;
  logic        band_fail;
  logic        cal_fail;
  logic [ 6:0] trim;

  klockring_ctrl dut (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .fb_clk   (fb_clk),
      .reg_addr (3'd0),
      .reg_wdata(16'd0),
      .reg_we   (1'b0),
      .reg_rdata(reg_rdata),
      .ndiv     (ndiv),
      .band     (band),
      .icp      (icp),
      .cp_en    (cp_en),
      .pre_en   (pre_en),
      .pre_sel  (pre_sel),
      .lock     (lock),
      .lol      (lol),
      .band_fail(band_fail),
      .cal_fail (cal_fail),
      // The settling run's V-to-I is a stand-in without the trim, and the run ends long before the
      // centring path's first decision, so the window comparator's outputs rest low.
      .centre_hi(1'b0),
      .centre_lo(1'b0),
      .trim     (trim)
  );

  assign {cp_en_n, pre_en_n} = ~{cp_en, pre_en};
  assign {s1_n, s0_n} = ~pre_sel;
  assign {b2_n, b1_n, b0_n} = ~band;
  assign {c2_n, c1_n, c0_n} = ~icp;
  assign {n4_n, n3_n, n2_n, n1_n, n0_n} = ~ndiv;

  // Reset for RESET_CYCLES reference cycles
  initial begin
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
  end

  // The one-time load, released once the reference domain is out of reset
  initial begin
    #(LOAD_NS);
    force dut.registers.ndiv = 5'(NDIV);
    force dut.sequencer.state = PRESET;
    force dut.sequencer.settle = SETTLE;
    force dut.sequencer.band = 3'(BAND);
    force dut.sequencer.icp = 3'(ICP);
    force dut.sequencer.pre_sel = 2'(PRE_SEL);
    force dut.sequencer.pre_en = 1'b1;
    force dut.sequencer.cp_en = 1'b0;
    force dut.sequencer.count_v1 = COUNT_V1;
    force dut.sequencer.count_v2 = COUNT_V2;
    force dut.sequencer.dcount = COUNT_V2 - COUNT_V1;
    wait (dut.ref_rst_n);
    @(negedge ref_clk);
    release dut.registers.ndiv;
    release dut.sequencer.state;
    release dut.sequencer.settle;
    release dut.sequencer.band;
    release dut.sequencer.icp;
    release dut.sequencer.pre_sel;
    release dut.sequencer.pre_en;
    release dut.sequencer.cp_en;
    release dut.sequencer.count_v1;
    release dut.sequencer.count_v2;
    release dut.sequencer.dcount;
  end

endmodule
