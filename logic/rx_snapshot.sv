// Copy of a changing multi-bit value into another clock domain by a request and acknowledge loop.
// The destination toggles a request, the source copies its value into a holding register and
// toggles the acknowledge, and the destination takes the held value once the acknowledge is back,
// when the holding register cannot change. Then it asks again.
module rx_snapshot #(
  parameter int unsigned Width = 16
) (
  input  logic             src_clk_i,
  input  logic             src_rst_ni,
  input  logic [Width-1:0] src_data_i,
  input  logic             dst_clk_i,
  input  logic             dst_rst_ni,
  output logic [Width-1:0] dst_data_o
);

  logic             request_q, acknowledge_q;
  logic [1:0]       request_sync_q, acknowledge_sync_q;
  logic [Width-1:0] hold_q;

  // source side
  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      request_sync_q <= 2'b00;
      acknowledge_q  <= 1'b0;
      hold_q         <= '0;
    end else begin
      request_sync_q <= {request_sync_q[0], request_q};
      if (request_sync_q[1] != acknowledge_q) begin
        hold_q        <= src_data_i;
        acknowledge_q <= request_sync_q[1];
      end
    end
  end

  // destination side
  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      acknowledge_sync_q <= 2'b00;
      request_q          <= 1'b0;
      dst_data_o         <= '0;
    end else begin
      acknowledge_sync_q <= {acknowledge_sync_q[0], acknowledge_q};
      if (acknowledge_sync_q[1] == request_q) begin
        dst_data_o <= hold_q;
        request_q  <= ~request_q;
      end
    end
  end

endmodule
