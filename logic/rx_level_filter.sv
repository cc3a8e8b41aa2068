// A level taken as true only once it has held for a number of samples in a row
module rx_level_filter #(
  parameter int unsigned Samples = 16
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  localparam int unsigned CountWidth = $clog2(Samples + 1);

  logic [CountWidth-1:0] count_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
    end else if (!d_i) begin
      count_q <= '0;
    end else if (count_q != CountWidth'(Samples - 1)) begin
      count_q <= count_q + 1'b1;
    end
  end

  assign q_o = d_i && count_q == CountWidth'(Samples - 1);

endmodule
