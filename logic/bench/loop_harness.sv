`timescale 1ps / 1fs

// Lane stand-in around rx_logic for the closed-loop bench. The reference runs at 125 MHz; clk2g
// and fb follow a VCO period that the Python loop model sets once a reference cycle, and stop
// while div_rst is asserted. The far end sends PRBS7, other traffic (PRBS15) or idle noise, with
// the bit slips and errors that the model counts; in cal the data samplers give ones with the
// probability the model sets for their trim codes.
module loop_harness (
  input  logic        rst_ni,
  input  logic [31:0] vco_period_fs_i,
  input  logic [1:0]  far_end_i,
  input  logic [31:0] slip_total_i,
  input  logic [31:0] flip_total_i,
  input  logic [67:0] one_probability_i,
  input  logic        sig_i,
  input  logic        vlow_i,
  input  logic        vhigh_i,
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [3:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic        ref_clk_o,
  output logic        clk2g_o,
  output logic        fb_o,
  output logic [7:0]  d_o,
  output logic [3:0]  band_o,
  output logic [23:0] trim_o,
  output logic        cal_o,
  output logic        sel_bb_o,
  output logic        hold_mid_o,
  output logic [2:0]  icp_o,
  output logic        div_rst_o,
  output logic [1:0]  boost_o,
  output logic        word_clk_o,
  output logic [31:0] word_o,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        locked_o,
  output logic [3:0]  cal_fail_o
);

  localparam int unsigned DefaultPeriodFs = 250_000;
  localparam int unsigned ShortestPeriodFs = 100_000;

  // reference
  initial ref_clk_o = 1'b0;
  always #4000 ref_clk_o = ~ref_clk_o;

  // VCO and divider
  // The divider's first stage gives clk2g and its last gives fb. As in div32, div_rst passes two
  // synchroniser flops on the VCO clock and holds the count at 17 (clk2g and fb high), so fb
  // falls after 16 VCO cycles and first rises 32 cycles after the first one that sees div_rst low.
  localparam logic [4:0] DividerStart = 5'd17;

  logic [4:0] divider_q;
  logic [1:0] divider_reset_q;
  int unsigned period_fs;

  initial begin
    divider_q = DividerStart;
    divider_reset_q = '1;
    forever begin
      // An unknown or absurd period before Python's first write would stall time at zero.
      if ($isunknown(vco_period_fs_i) || vco_period_fs_i < ShortestPeriodFs) period_fs = DefaultPeriodFs;
      else period_fs = vco_period_fs_i;
      #(period_fs / 1000.0);
      if (divider_reset_q[1]) divider_q = DividerStart;
      else divider_q = divider_q + 5'd1;
      divider_reset_q = {divider_reset_q[0], div_rst_o};
    end
  end

  assign clk2g_o = divider_q[0];
  assign fb_o = divider_q[4];

  // far end
  // The patterns are kept as the eight bits from each position on, so a word is one look-up.
  localparam int unsigned Prbs7Period = 127;
  localparam int unsigned Prbs15Period = 32767;

  logic [7:0]              prbs7_bytes[Prbs7Period];
  logic [7:0]              prbs15_bytes[Prbs15Period];
  int unsigned             position_q;
  logic [31:0]             slip_applied_q;
  logic [31:0]             flip_applied_q;
  integer                  noise_seed;
  integer                  cal_seed;

  initial begin : patterns
    logic [6:0]  prbs7;
    logic [14:0] prbs15;
    logic [Prbs7Period+7:0]  prbs7_bits;
    logic [Prbs15Period+7:0] prbs15_bits;
    prbs7 = 7'h7f;
    prbs15 = 15'h7fff;
    for (int i = 0; i < Prbs15Period + 8; i++) begin
      prbs7 = {prbs7[5:0], prbs7[6] ^ prbs7[5]};
      prbs15 = {prbs15[13:0], prbs15[14] ^ prbs15[13]};
      if (i < Prbs7Period + 8) prbs7_bits[i] = prbs7[0];
      prbs15_bits[i] = prbs15[0];
    end
    for (int i = 0; i < Prbs7Period; i++) prbs7_bytes[i] = prbs7_bits[i +: 8];
    for (int i = 0; i < Prbs15Period; i++) prbs15_bytes[i] = prbs15_bits[i +: 8];
    position_q = 0;
    slip_applied_q = '0;
    flip_applied_q = '0;
    noise_seed = 11;
    cal_seed = 23;
    d_o = '0;
  end

  // Bits leave in time order b0..b7 and land on d0 d2 d4 d6 d1 d3 d5 d7. They change half a
  // clk2g cycle (250 ps) before the rising edge that captures them, as the demux launches them.
  // Slips move the pattern by up to eight bits a word and errors flip the word's first bits.
  logic [7:0]         timed;
  logic signed [31:0] slips;
  logic signed [31:0] flips;
  int unsigned        period;

  always @(negedge clk2g_o) begin
    period = (far_end_i == 2'd1) ? Prbs15Period : Prbs7Period;
    position_q = position_q % period;
    timed = (far_end_i == 2'd1) ? prbs15_bytes[position_q] : prbs7_bytes[position_q];
    if (far_end_i == 2'd2) timed = $random(noise_seed);

    // Python's first writes come after the first clk2g edge at time zero.
    slips = $isunknown(slip_total_i) ? 0 : slip_total_i - slip_applied_q;
    if (slips > 8) slips = 8;
    else if (slips < -8) slips = -8;
    slip_applied_q = slip_applied_q + slips;
    position_q = position_q + 8 + slips;

    flips = $isunknown(flip_total_i) ? 0 : flip_total_i - flip_applied_q;
    if (flips != 0) begin
      if (flips > 8) flips = 8;
      timed = timed ^ (8'hff >> (8 - flips));
      flip_applied_q = flip_applied_q + flips;
    end

    if (cal_o) timed = cal_draw(one_probability_i);

    d_o <= {timed[7], timed[3], timed[6], timed[2], timed[5], timed[1], timed[4], timed[0]};
  end

  // data sampler i gives the word's bits i and i + 4
  function automatic logic [7:0] cal_draw(input logic [67:0] probabilities);
    logic [7:0] draw;
    for (int i = 0; i < 4; i++) begin
      draw[i] = ($unsigned($random(cal_seed)) % 65536) < probabilities[17 * i +: 17];
      draw[i + 4] = ($unsigned($random(cal_seed)) % 65536) < probabilities[17 * i +: 17];
    end
    return draw;
  endfunction

  rx_logic u_rx_logic (
    .ref_clk_i (ref_clk_o),
    .rst_ni,
    .clk2g_i   (clk2g_o),
    .d_i       (d_o),
    .fb_i      (fb_o),
    .sig_i,
    .vlow_i,
    .vhigh_i,
    .band_o,
    .trim_o,
    .cal_o,
    .sel_bb_o,
    .hold_mid_o,
    .icp_o,
    .div_rst_o,
    .boost_o,
    .word_clk_o,
    .word_o,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .locked_o,
    .cal_fail_o
  );

endmodule
