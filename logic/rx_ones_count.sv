// Ones count of each data sampler over a block of words, started from the ref domain and counted
// in the word domain. The counts hold from the done pulse until the next start, so the ref domain
// reads them as static.
module rx_ones_count #(
  parameter int unsigned SettleWords = 8,
  parameter int unsigned BlockWords  = 64,
  parameter int unsigned CountWidth  = $clog2(BlockWords * 8 + 1)
) (
  input  logic                    ref_clk_i,
  input  logic                    ref_rst_ni,
  input  logic                    start_i,
  output logic                    done_o,
  output logic [4*CountWidth-1:0] ones_o,

  input  logic                    word_clk_i,
  input  logic                    word_rst_ni,
  input  logic [31:0]             word_i
);

  localparam int unsigned TimerWidth = $clog2(SettleWords + BlockWords + 1);

  logic                    word_start, word_done;
  logic                    busy_q;
  logic [TimerWidth-1:0]   timer_q;
  logic [4*CountWidth-1:0] ones_q;
  logic [4*4-1:0]          word_ones;

  rx_pulse_sync u_start_sync (
    .src_clk_i   (ref_clk_i),
    .src_rst_ni  (ref_rst_ni),
    .src_pulse_i (start_i),
    .dst_clk_i   (word_clk_i),
    .dst_rst_ni  (word_rst_ni),
    .dst_pulse_o (word_start)
  );

  rx_pulse_sync u_done_sync (
    .src_clk_i   (word_clk_i),
    .src_rst_ni  (word_rst_ni),
    .src_pulse_i (word_done),
    .dst_clk_i   (ref_clk_i),
    .dst_rst_ni  (ref_rst_ni),
    .dst_pulse_o (done_o)
  );

  // ones of each sampler in this word, bits d(2i) and d(2i+1)
  always_comb begin
    for (int i = 0; i < 4; i++) begin
      word_ones[4*i +: 4] = 4'd0;
      for (int k = 0; k < 4; k++) begin
        word_ones[4*i +: 4] = word_ones[4*i +: 4] + 4'(word_i[8*k + i]) + 4'(word_i[8*k + 4 + i]);
      end
    end
  end

  // The first words after a start are skipped while the new trim code settles through the lane.
  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin
    if (!word_rst_ni) begin
      busy_q    <= 1'b0;
      timer_q   <= '0;
      ones_q    <= '0;
      word_done <= 1'b0;
    end else begin
      word_done <= 1'b0;
      if (word_start) begin
        busy_q  <= 1'b1;
        timer_q <= '0;
        ones_q  <= '0;
      end else if (busy_q) begin
        timer_q <= timer_q + 1'b1;
        if (timer_q >= TimerWidth'(SettleWords)) begin
          for (int i = 0; i < 4; i++) begin
            ones_q[CountWidth*i +: CountWidth] <= ones_q[CountWidth*i +: CountWidth]
                                                  + CountWidth'(word_ones[4*i +: 4]);
          end
        end
        if (timer_q == TimerWidth'(SettleWords + BlockWords - 1)) begin
          busy_q    <= 1'b0;
          word_done <= 1'b1;
        end
      end
    end
  end

  assign ones_o = ones_q;

endmodule
