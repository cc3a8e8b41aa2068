// Edge counter of a foreign clock, passed to the destination domain in Gray code
module rx_gray_count #(
  parameter int unsigned Width = 12
) (
  input  logic             src_clk_i,
  input  logic             src_rst_ni,
  input  logic             dst_clk_i,
  input  logic             dst_rst_ni,
  output logic [Width-1:0] count_o
);

  logic [Width-1:0] binary_q, gray_q;
  logic [Width-1:0] sync1_q, sync2_q;
  logic [Width-1:0] decoded;

  // source count
  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_q + 1'b1;
      gray_q   <= (binary_q + 1'b1) ^ ((binary_q + 1'b1) >> 1);
    end
  end

  // destination
  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      sync1_q <= '0;
      sync2_q <= '0;
      count_o <= '0;
    end else begin
      sync1_q <= gray_q;
      sync2_q <= sync1_q;
      count_o <= decoded;
    end
  end

  for (genvar i = 0; i < Width; i++) begin : g_decode
    assign decoded[i] = ^sync2_q[Width-1:i];
  end

endmodule
