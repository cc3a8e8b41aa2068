// Acquisition and tracking sequencer of the lane, on the reference clock.
// It brings the lane from reset to data lock one step after another and then watches sig, the word
// clock's rate against ref and the vctrl window while the lane tracks. Lock and loss of lock never
// depend on the data. A time-out or a window restart counts as a retry, and one more after the last
// sends the sequencer to the error state, which backs off and starts again.
module rx_sequencer #(
  parameter int unsigned ResetCycles      = 64,
  parameter int unsigned AlignCycles      = 8,
  parameter int unsigned CountCycles      = 256,
  parameter int unsigned PfdTimeout       = 2500,
  parameter int unsigned CalSettleCycles  = 64,
  parameter int unsigned TrimTimeout      = 2500,
  parameter int unsigned LockWindow       = 1024,
  parameter int unsigned FastWindow       = 128,
  parameter int unsigned DataTimeout      = 5000,
  parameter int unsigned Retries          = 2,
  parameter int unsigned BackoffCycles    = 12500,
  parameter int unsigned RetryClearCycles = 125000,
  parameter int unsigned SigLossCycles    = 16,
  parameter int unsigned WindowSamples    = 16,
  parameter int unsigned FbTolerance      = 1,
  parameter int unsigned LockTolerance    = 4,
  parameter int unsigned FastTolerance    = 5,
  parameter int unsigned FbWidth          = 12,
  parameter int unsigned WordWidth        = 16
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 sig_i,
  input  logic                 vlow_i,
  input  logic                 vhigh_i,

  output logic                 band_active_o,
  input  logic                 band_done_i,
  output logic                 trim_active_o,
  input  logic                 trim_done_i,

  output logic                 fb_restart_o,
  input  logic [FbWidth-1:0]   fb_count_i,
  input  logic                 fb_valid_i,
  output logic                 word_restart_o,
  input  logic [WordWidth-1:0] slow_count_i,
  input  logic                 slow_valid_i,
  input  logic [WordWidth-1:0] fast_count_i,
  input  logic                 fast_valid_i,

  output logic [3:0]           state_o,
  output logic                 div_rst_o,
  output logic                 hold_mid_o,
  output logic                 cal_o,
  output logic                 sel_bb_o,
  output logic [2:0]           icp_o,
  output logic                 locked_o,
  output logic                 trimmed_o
);

  // states, numbered as the acquisition steps
  typedef enum logic [3:0] {
    Idle     = 4'd0,
    Reset    = 4'd1,
    Band     = 4'd2,
    Pfd      = 4'd3,
    Trim     = 4'd4,
    Handover = 4'd5,
    DataLock = 4'd6,
    Track    = 4'd7,
    Error    = 4'd8
  } state_e;

  localparam int unsigned TimerWidth = $clog2(ResetCycles + PfdTimeout + TrimTimeout + DataTimeout
                                              + BackoffCycles + RetryClearCycles + 1);
  localparam int unsigned RetryWidth = $clog2(Retries + 2);

  localparam int unsigned FbLow    = CountCycles - FbTolerance;
  localparam int unsigned FbHigh   = CountCycles + FbTolerance;
  localparam int unsigned SlowLow  = 4 * LockWindow - LockTolerance;
  localparam int unsigned SlowHigh = 4 * LockWindow + LockTolerance;
  localparam int unsigned FastLow  = 4 * FastWindow - FastTolerance;
  localparam int unsigned FastHigh = 4 * FastWindow + FastTolerance;

  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q;
  logic                  aligning_q, aligning_d;
  logic                  trimming_q, trimming_d;
  logic                  trimmed_q, trimmed_d;
  logic [1:0]            good_q, good_d;
  logic [RetryWidth-1:0] retries_q, retries_d;
  logic                  fast_bad_q, fast_bad_d;
  logic                  sig_lost, vlow, vhigh, window_alarm, retry;
  logic                  fb_good, slow_good, fast_good;

  assign fb_good   = fb_count_i >= FbWidth'(FbLow) && fb_count_i <= FbWidth'(FbHigh);
  assign slow_good = slow_count_i >= WordWidth'(SlowLow) && slow_count_i <= WordWidth'(SlowHigh);
  assign fast_good = fast_count_i >= WordWidth'(FastLow) && fast_count_i <= WordWidth'(FastHigh);

  // Single samples of sig, vlow and vhigh are ignored, since one would cost a whole reacquisition.
  // A loss of signal or a window alarm counts only after a run of samples, which still catches a
  // 1 us loss.
  rx_level_filter #(.Samples(SigLossCycles)) u_sig_filter (
    .clk_i, .rst_ni, .d_i(!sig_i), .q_o(sig_lost)
  );

  rx_level_filter #(.Samples(WindowSamples)) u_vlow_filter (
    .clk_i, .rst_ni, .d_i(vlow_i), .q_o(vlow)
  );

  rx_level_filter #(.Samples(WindowSamples)) u_vhigh_filter (
    .clk_i, .rst_ni, .d_i(vhigh_i), .q_o(vhigh)
  );

  assign window_alarm = vlow || vhigh;

  // next state
  always_comb begin
    state_d        = state_q;
    aligning_d     = aligning_q;
    trimming_d     = trimming_q;
    trimmed_d      = trimmed_q;
    good_d         = good_q;
    retries_d      = retries_q;
    fast_bad_d     = fast_bad_q;
    retry          = 1'b0;
    fb_restart_o   = 1'b0;
    word_restart_o = 1'b0;

    case (state_q)
      Idle: begin
        retries_d = '0;
        trimmed_d = 1'b0;
        state_d   = Reset;
      end

      Reset: begin
        if (timer_q == TimerWidth'(ResetCycles - 1)) begin
          state_d = Band;
        end
      end

      // The divider is reset once more after the search and released together with hold_mid, so
      // fb starts in step with ref when the PFD takes over.
      Band: begin
        if (band_done_i) begin
          aligning_d = 1'b1;
        end else if (aligning_q && timer_q >= TimerWidth'(AlignCycles)) begin
          aligning_d   = 1'b0;
          fb_restart_o = 1'b1;
          good_d       = 2'd0;
          state_d      = Pfd;
        end
      end

      // vwin is masked here: a return to PFD mode can kick vctrl by 0.2 V for tens of ns.
      Pfd: begin
        if (fb_valid_i) begin
          good_d = fb_good ? good_q + 2'd1 : 2'd0;
        end
        if (good_d == 2'd2 && trimmed_q) begin
          state_d = Handover;
        end else if (good_d == 2'd2) begin
          state_d = Trim;
        end else if (timer_q == TimerWidth'(PfdTimeout - 1)) begin
          retry = 1'b1;
        end
      end

      Trim: begin
        if (timer_q == TimerWidth'(CalSettleCycles - 1)) begin
          trimming_d = 1'b1;
        end
        if (window_alarm) begin
          trimming_d = 1'b0;
          retry      = 1'b1;
        end else if (trim_done_i) begin
          trimming_d = 1'b0;
          trimmed_d  = 1'b1;
          state_d    = Handover;
        end else if (timer_q == TimerWidth'(TrimTimeout - 1)) begin
          trimming_d = 1'b0;
          retry      = 1'b1;
        end
      end

      Handover: begin
        if (window_alarm) begin
          retry = 1'b1;
        end else if (sig_i) begin
          word_restart_o = 1'b1;
          fast_bad_d     = 1'b0;
          state_d        = DataLock;
        end
      end

      DataLock: begin
        if (fast_valid_i && !fast_good) begin
          fast_bad_d = 1'b1;
        end
        if (window_alarm) begin
          retry = 1'b1;
        end else if (sig_lost) begin
          fb_restart_o = 1'b1;
          good_d       = 2'd0;
          state_d      = Pfd;
        end else if (slow_valid_i && slow_good && !fast_bad_d) begin
          state_d = Track;
        end else if (timer_q == TimerWidth'(DataTimeout - 1)) begin
          trimmed_d = 1'b0;
          retry     = 1'b1;
        end else if (slow_valid_i) begin
          fast_bad_d = 1'b0;
        end
      end

      // Retries clear only after a long spell of tracking, so a comparator that trips again soon
      // after each relock still ends in the error state.
      Track: begin
        if (timer_q == TimerWidth'(RetryClearCycles - 1)) begin
          retries_d = '0;
        end
        if (window_alarm) begin
          retry = 1'b1;
        end else if (sig_lost || (fast_valid_i && !fast_good) || (slow_valid_i && !slow_good)) begin
          fb_restart_o = 1'b1;
          good_d       = 2'd0;
          state_d      = Pfd;
        end
      end

      Error: begin
        if (timer_q == TimerWidth'(BackoffCycles - 1)) begin
          retries_d = '0;
          state_d   = Reset;
        end
      end

      default: begin
        state_d = Reset;
      end
    endcase

    // retry from step 1, or give up
    if (retry) begin
      if (retries_q == RetryWidth'(Retries)) begin
        state_d = Error;
      end else begin
        retries_d = retries_q + 1'b1;
        state_d   = Reset;
      end
    end

    if (!start_i) begin
      state_d    = Idle;
      aligning_d = 1'b0;
      trimming_d = 1'b0;
    end
  end

  // state and timer
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Reset;
      timer_q        <= '0;
      aligning_q     <= 1'b0;
      trimming_q     <= 1'b0;
      trimmed_q      <= 1'b0;
      good_q         <= 2'd0;
      retries_q      <= '0;
      fast_bad_q     <= 1'b0;
    end else begin
      state_q        <= state_d;
      aligning_q     <= aligning_d;
      trimming_q     <= trimming_d;
      trimmed_q      <= trimmed_d;
      good_q         <= good_d;
      retries_q      <= retries_d;
      fast_bad_q     <= fast_bad_d;
      if (state_d != state_q || aligning_d != aligning_q) begin
        timer_q <= '0;
      end else if (timer_q != '1) begin
        timer_q <= timer_q + 1'b1;
      end
    end
  end

  // Outputs are registered from the next state, so the lane never sees a decode glitch.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_rst_o  <= 1'b1;
      hold_mid_o <= 1'b1;
      cal_o      <= 1'b0;
      locked_o   <= 1'b0;
    end else begin
      div_rst_o  <= state_d == Idle || state_d == Reset || aligning_d;
      hold_mid_o <= state_d == Idle || state_d == Reset || state_d == Band;
      cal_o      <= state_d == Trim;
      locked_o   <= state_d == Track;
    end
  end

  // The pump changes over on the falling ref edge, half a cycle after the PFD's last pulse.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sel_bb_o <= 1'b0;
      icp_o    <= 3'b111;
    end else begin
      sel_bb_o <= state_q == DataLock || state_q == Track;
      icp_o    <= state_q == DataLock || state_q == Track ? 3'b000 : 3'b111;
    end
  end

  assign state_o       = state_q;
  assign band_active_o = state_q == Band;
  assign trim_active_o = trimming_q;
  assign trimmed_o     = trimmed_q;

endmodule
