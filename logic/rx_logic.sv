// Receiver lane logic, the top of the logic's hierarchy
module rx_logic #(
  parameter int unsigned ResetCycles      = 64,
  parameter int unsigned SettleCycles     = 64,
  parameter int unsigned CountCycles      = 256,
  parameter int unsigned PfdTimeout       = 2500,
  parameter int unsigned CalSettleCycles  = 64,
  parameter int unsigned TrimTimeout      = 2500,
  parameter int unsigned TrimSettleWords  = 8,
  parameter int unsigned TrimWords        = 64,
  parameter int unsigned LockWindow       = 1024,
  parameter int unsigned FastWindow       = 128,
  parameter int unsigned DataTimeout      = 5000,
  parameter int unsigned Retries          = 2,
  parameter int unsigned BackoffCycles    = 12500,
  parameter int unsigned RetryClearCycles = 125000,
  parameter int unsigned SigLossCycles    = 16,
  parameter int unsigned WindowSamples    = 16
) (
  input  logic        ref_clk_i,
  input  logic        rst_ni,
  input  logic        clk2g_i,
  input  logic [7:0]  d_i,
  input  logic        fb_i,
  input  logic        sig_i,
  input  logic        vlow_i,
  input  logic        vhigh_i,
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
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [3:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        locked_o,
  output logic [3:0]  cal_fail_o
);

  localparam int unsigned FbWidth    = 12;
  localparam int unsigned WordWidth  = 16;
  localparam int unsigned OnesWidth  = $clog2(TrimWords * 8 + 1);

  logic ref_rst_n, clk2g_rst_n, word_rst_n, fb_rst_n;
  logic sig, vlow, vhigh;

  logic [FbWidth-1:0]   fb_total, fb_count;
  logic                 fb_valid, fb_restart, band_restart, sequencer_fb_restart;
  logic [WordWidth-1:0] word_total, slow_count, fast_count;
  logic                 slow_valid, fast_valid, word_restart;

  logic                   band_active, band_done;
  logic [3:0]             band_found;
  logic                   trim_active, trim_done, measure, measured;
  logic [4*OnesWidth-1:0] ones;
  logic [23:0]            trim_found;

  logic [3:0]  state;
  logic        trimmed;
  logic        sequencer_sel_bb;
  logic [2:0]  sequencer_icp;

  logic        start, band_override, icp_override, boost_override;
  logic [3:0]  trim_override;
  logic [3:0]  band_value;
  logic [2:0]  icp_value;
  logic [1:0]  boost_value;
  logic [23:0] trim_value;
  logic        prbs_clear, word_prbs_clear;
  logic [15:0] word_prbs_errors, prbs_errors;
  logic        word_in_sync, prbs_in_sync;

  // resets
  rx_reset_sync u_ref_reset   (.clk_i(ref_clk_i),  .rst_ni, .rst_no(ref_rst_n));
  rx_reset_sync u_clk2g_reset (.clk_i(clk2g_i),    .rst_ni, .rst_no(clk2g_rst_n));
  rx_reset_sync u_word_reset  (.clk_i(word_clk_o), .rst_ni, .rst_no(word_rst_n));
  rx_reset_sync u_fb_reset    (.clk_i(fb_i),       .rst_ni, .rst_no(fb_rst_n));

  // asynchronous inputs
  rx_sync u_sig_sync   (.clk_i(ref_clk_i), .rst_ni(ref_rst_n), .d_i(sig_i),   .q_o(sig));
  rx_sync u_vlow_sync  (.clk_i(ref_clk_i), .rst_ni(ref_rst_n), .d_i(vlow_i),  .q_o(vlow));
  rx_sync u_vhigh_sync (.clk_i(ref_clk_i), .rst_ni(ref_rst_n), .d_i(vhigh_i), .q_o(vhigh));

  // capture and word clock
  rx_deser u_deser (
    .clk2g_i,
    .rst_ni     (clk2g_rst_n),
    .arst_ni    (rst_ni),
    .d_i,
    .word_clk_o,
    .word_o
  );

  // fb against ref
  rx_gray_count #(.Width(FbWidth)) u_fb_count (
    .src_clk_i  (fb_i),
    .src_rst_ni (fb_rst_n),
    .dst_clk_i  (ref_clk_i),
    .dst_rst_ni (ref_rst_n),
    .count_o    (fb_total)
  );

  assign fb_restart = band_restart || sequencer_fb_restart;

  rx_rate_window #(.Width(FbWidth), .Window(CountCycles)) u_fb_window (
    .clk_i     (ref_clk_i),
    .rst_ni    (ref_rst_n),
    .restart_i (fb_restart),
    .count_i   (fb_total),
    .count_o   (fb_count),
    .valid_o   (fb_valid)
  );

  // word clock against ref
  rx_gray_count #(.Width(WordWidth)) u_word_count (
    .src_clk_i  (word_clk_o),
    .src_rst_ni (word_rst_n),
    .dst_clk_i  (ref_clk_i),
    .dst_rst_ni (ref_rst_n),
    .count_o    (word_total)
  );

  rx_rate_window #(.Width(WordWidth), .Window(LockWindow)) u_slow_window (
    .clk_i     (ref_clk_i),
    .rst_ni    (ref_rst_n),
    .restart_i (word_restart),
    .count_i   (word_total),
    .count_o   (slow_count),
    .valid_o   (slow_valid)
  );

  rx_rate_window #(.Width(WordWidth), .Window(FastWindow)) u_fast_window (
    .clk_i     (ref_clk_i),
    .rst_ni    (ref_rst_n),
    .restart_i (word_restart),
    .count_i   (word_total),
    .count_o   (fast_count),
    .valid_o   (fast_valid)
  );

  // band search
  rx_band_search #(
    .SettleCycles (SettleCycles),
    .Width        (FbWidth),
    .Target       (CountCycles)
  ) u_band_search (
    .clk_i     (ref_clk_i),
    .rst_ni    (ref_rst_n),
    .active_i  (band_active),
    .count_i   (fb_count),
    .valid_i   (fb_valid),
    .restart_o (band_restart),
    .band_o    (band_found),
    .done_o    (band_done)
  );

  // offset trim
  rx_ones_count #(
    .SettleWords (TrimSettleWords),
    .BlockWords  (TrimWords),
    .CountWidth  (OnesWidth)
  ) u_ones_count (
    .ref_clk_i,
    .ref_rst_ni  (ref_rst_n),
    .start_i     (measure),
    .done_o      (measured),
    .ones_o      (ones),
    .word_clk_i  (word_clk_o),
    .word_rst_ni (word_rst_n),
    .word_i      (word_o)
  );

  rx_trim_search #(
    .CountWidth (OnesWidth),
    .Half       (TrimWords * 4)
  ) u_trim_search (
    .clk_i      (ref_clk_i),
    .rst_ni     (ref_rst_n),
    .active_i   (trim_active),
    .measure_o  (measure),
    .measured_i (measured),
    .ones_i     (ones),
    .trim_o     (trim_found),
    .cal_fail_o,
    .done_o     (trim_done)
  );

  // sequencer
  rx_sequencer #(
    .ResetCycles      (ResetCycles),
    .CountCycles      (CountCycles),
    .PfdTimeout       (PfdTimeout),
    .CalSettleCycles  (CalSettleCycles),
    .TrimTimeout      (TrimTimeout),
    .LockWindow       (LockWindow),
    .FastWindow       (FastWindow),
    .DataTimeout      (DataTimeout),
    .Retries          (Retries),
    .BackoffCycles    (BackoffCycles),
    .RetryClearCycles (RetryClearCycles),
    .SigLossCycles    (SigLossCycles),
    .WindowSamples    (WindowSamples),
    .FbWidth          (FbWidth),
    .WordWidth        (WordWidth)
  ) u_sequencer (
    .clk_i          (ref_clk_i),
    .rst_ni         (ref_rst_n),
    .start_i        (start),
    .sig_i          (sig),
    .vlow_i         (vlow),
    .vhigh_i        (vhigh),
    .band_active_o  (band_active),
    .band_done_i    (band_done),
    .trim_active_o  (trim_active),
    .trim_done_i    (trim_done),
    .fb_restart_o   (sequencer_fb_restart),
    .fb_count_i     (fb_count),
    .fb_valid_i     (fb_valid),
    .word_restart_o (word_restart),
    .slow_count_i   (slow_count),
    .slow_valid_i   (slow_valid),
    .fast_count_i   (fast_count),
    .fast_valid_i   (fast_valid),
    .state_o        (state),
    .div_rst_o,
    .hold_mid_o,
    .cal_o,
    .sel_bb_o       (sequencer_sel_bb),
    .icp_o          (sequencer_icp),
    .locked_o,
    .trimmed_o      (trimmed)
  );

  // PRBS7 checker
  rx_pulse_sync u_clear_sync (
    .src_clk_i   (ref_clk_i),
    .src_rst_ni  (ref_rst_n),
    .src_pulse_i (prbs_clear),
    .dst_clk_i   (word_clk_o),
    .dst_rst_ni  (word_rst_n),
    .dst_pulse_o (word_prbs_clear)
  );

  rx_prbs7_check #(.CountWidth(16)) u_prbs7_check (
    .clk_i     (word_clk_o),
    .rst_ni    (word_rst_n),
    .word_i    (word_o),
    .clear_i   (word_prbs_clear),
    .errors_o  (word_prbs_errors),
    .in_sync_o (word_in_sync)
  );

  rx_snapshot #(.Width(16)) u_errors_snapshot (
    .src_clk_i  (word_clk_o),
    .src_rst_ni (word_rst_n),
    .src_data_i (word_prbs_errors),
    .dst_clk_i  (ref_clk_i),
    .dst_rst_ni (ref_rst_n),
    .dst_data_o (prbs_errors)
  );

  rx_sync u_in_sync_sync (.clk_i(ref_clk_i), .rst_ni(ref_rst_n), .d_i(word_in_sync), .q_o(prbs_in_sync));

  // registers
  rx_regs u_regs (
    .clk_i            (ref_clk_i),
    .rst_ni           (ref_rst_n),
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .start_o          (start),
    .band_override_o  (band_override),
    .icp_override_o   (icp_override),
    .boost_override_o (boost_override),
    .trim_override_o  (trim_override),
    .band_o           (band_value),
    .icp_o            (icp_value),
    .boost_o          (boost_value),
    .trim_o           (trim_value),
    .prbs_clear_o     (prbs_clear),
    .state_i          (state),
    .locked_i         (locked_o),
    .trimmed_i        (trimmed),
    .cal_fail_i       (cal_fail_o),
    .band_found_i     (band_found),
    .sig_i            (sig),
    .vlow_i           (vlow),
    .vhigh_i          (vhigh),
    .prbs_in_sync_i   (prbs_in_sync),
    .trim_found_i     (trim_found),
    .prbs_errors_i    (prbs_errors),
    .fb_count_i       (fb_count),
    .word_count_i     (slow_count)
  );

  // controls to the lane
  assign band_o   = band_override  ? band_value  : band_found;
  assign icp_o    = icp_override   ? icp_value   : sequencer_icp;
  assign boost_o  = boost_override ? boost_value : 2'b11;
  assign sel_bb_o = sequencer_sel_bb;

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      trim_o[6*i +: 6] = trim_override[i] ? trim_value[6*i +: 6] : trim_found[6*i +: 6];
    end
  end

endmodule
