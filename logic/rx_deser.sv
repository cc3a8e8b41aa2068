// Deserialiser of the lane's eight bits on clk2g into 32-bit words and the word clock
module rx_deser (
  input  logic        clk2g_i,
  input  logic        rst_ni,
  input  logic        arst_ni,
  input  logic [7:0]  d_i,
  output logic        word_clk_o,
  output logic [31:0] word_o
);

  logic [7:0]  ordered;
  logic [1:0]  phase_q;
  logic [23:0] shift_q;
  logic        word_clk_q;

  // time order d0 d2 d4 d6 d1 d3 d5 d7, earliest bit lowest
  assign ordered = {d_i[7], d_i[5], d_i[3], d_i[1], d_i[6], d_i[4], d_i[2], d_i[0]};

  // The word clock rises two clk2g cycles after each word update, which leaves the word domain
  // 1 ns of setup and hold on word_o.
  always_ff @(posedge clk2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= 2'd0;
      shift_q    <= '0;
      word_o     <= '0;
      word_clk_q <= 1'b0;
    end else begin
      phase_q    <= phase_q + 2'd1;
      shift_q    <= {ordered, shift_q[23:8]};
      word_clk_q <= (phase_q == 2'd1) || (phase_q == 2'd2);
      if (phase_q == 2'd3) begin
        word_o <= {ordered, shift_q};
      end
    end
  end

  // The word clock leaves through an AND gate, not the divider flop, because the flow places its
  // generated clock on a gate after the flop and would clone a plain inverter there. The other
  // input is the unsynchronised reset, during which the divider is held low anyway.
  assign word_clk_o = word_clk_q & arst_ni;

endmodule
