// Single-cycle pulse from one clock domain to another through a toggle
module rx_pulse_sync (
  input  logic src_clk_i,
  input  logic src_rst_ni,
  input  logic src_pulse_i,
  input  logic dst_clk_i,
  input  logic dst_rst_ni,
  output logic dst_pulse_o
);

  logic toggle_q;
  logic [2:0] stage_q;

  // source toggle
  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      toggle_q <= 1'b0;
    end else if (src_pulse_i) begin
      toggle_q <= ~toggle_q;
    end
  end

  // destination edge
  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      stage_q <= 3'b000;
    end else begin
      stage_q <= {stage_q[1:0], toggle_q};
    end
  end

  assign dst_pulse_o = stage_q[2] ^ stage_q[1];

endmodule
