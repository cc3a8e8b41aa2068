// Count of a free-running counter over back-to-back windows of the local clock
module rx_rate_window #(
  parameter int unsigned Width  = 12,
  parameter int unsigned Window = 256
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             restart_i,
  input  logic [Width-1:0] count_i,
  output logic [Width-1:0] count_o,
  output logic             valid_o
);

  localparam int unsigned TimerWidth = $clog2(Window);

  logic [TimerWidth-1:0] timer_q;
  logic [Width-1:0]      start_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      timer_q <= '0;
      start_q <= '0;
      count_o <= '0;
      valid_o <= 1'b0;
    end else if (restart_i) begin
      timer_q <= '0;
      start_q <= count_i;
      valid_o <= 1'b0;
    end else if (timer_q == TimerWidth'(Window - 1)) begin
      timer_q <= '0;
      start_q <= count_i;
      count_o <= count_i - start_q;
      valid_o <= 1'b1;
    end else begin
      timer_q <= timer_q + 1'b1;
      valid_o <= 1'b0;
    end
  end

endmodule
