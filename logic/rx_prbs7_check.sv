// PRBS7 checker (x^7 + x^6 + 1) on the received word, for the registers and benches only.
// The checker seeds its generator from the last seven bits of one word and then compares every
// following word with the generated one, so each bit error counts once. Two words in a row with
// four or more errors mean a slip or other traffic, and the checker seeds again.
module rx_prbs7_check #(
  parameter int unsigned CountWidth = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic [31:0]           word_i,
  input  logic                  clear_i,
  output logic [CountWidth-1:0] errors_o,
  output logic                  in_sync_o
);

  logic [6:0]  state_q;
  logic        seeded_q;
  logic [31:0] expected;
  logic [31:0] mismatch_q;
  logic [5:0]  word_errors_q;
  logic        bad_word_q;
  logic [1:0]  holdoff_q;
  logic        reseed;

  // next 32 bits after the seven in state, oldest at bit 0
  function automatic logic [31:0] prbs7_word(logic [6:0] state);
    logic [38:0] sequence_bits;
    sequence_bits = {32'd0, state};
    for (int m = 7; m < 39; m++) begin
      sequence_bits[m] = sequence_bits[m-6] ^ sequence_bits[m-7];
    end
    return sequence_bits[38:7];
  endfunction

  assign expected = prbs7_word(state_q);

  // The error count lags the compare by two words, so we ignore it for three words after a seed.
  assign reseed = !seeded_q || (holdoff_q == 2'd0 && bad_word_q && word_errors_q >= 6'd4);

  // generator and compare
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= '0;
      seeded_q   <= 1'b0;
      holdoff_q  <= 2'd3;
      mismatch_q <= '0;
    end else if (reseed) begin
      state_q    <= word_i[31:25];
      seeded_q   <= 1'b1;
      holdoff_q  <= 2'd3;
      mismatch_q <= '0;
    end else begin
      if (holdoff_q != 2'd0) begin
        holdoff_q <= holdoff_q - 2'd1;
      end
      state_q    <= expected[31:25];
      mismatch_q <= expected ^ word_i;
    end
  end

  // error count
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_errors_q <= '0;
      bad_word_q    <= 1'b0;
      errors_o      <= '0;
    end else begin
      word_errors_q <= 6'($countones(mismatch_q));
      bad_word_q    <= word_errors_q >= 6'd4;
      if (clear_i) begin
        errors_o <= '0;
      end else if (errors_o > {CountWidth{1'b1}} - CountWidth'(word_errors_q)) begin
        errors_o <= {CountWidth{1'b1}};
      end else begin
        errors_o <= errors_o + CountWidth'(word_errors_q);
      end
    end
  end

  assign in_sync_o = seeded_q && holdoff_q == 2'd0 && !bad_word_q;

endmodule
