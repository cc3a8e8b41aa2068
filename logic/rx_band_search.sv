// Band search of the VCO with vctrl held at vmid, against fb counted over a window of ref cycles.
// A binary search over the four band bits keeps a bit when fb counts no more than the target
// (a higher band is faster), which leaves c, the fastest band not above 4.0 GHz. Bands c and c + 1
// are then counted again and the one whose count lies nearer the target is kept, so 4.0 GHz
// ends near vmid rather than up to a whole band step away.
module rx_band_search #(
  parameter int unsigned SettleCycles = 64,
  parameter int unsigned Width        = 12,
  parameter int unsigned Target       = 256
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             active_i,
  input  logic [Width-1:0] count_i,
  input  logic             valid_i,
  output logic             restart_o,
  output logic [3:0]       band_o,
  output logic             done_o
);

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count,
    Finished
  } phase_e;

  localparam int unsigned TimerWidth = $clog2(SettleCycles + 1);

  phase_e                phase_q;
  logic [2:0]            step_q;
  logic [3:0]            code_q;
  logic [TimerWidth-1:0] timer_q;
  logic [Width-1:0]      count_low_q;
  logic [Width-1:0]      distance_low, distance_high;
  logic                  slow_enough;

  assign slow_enough   = count_i <= Width'(Target);
  assign distance_low  = count_low_q >= Width'(Target) ? count_low_q - Width'(Target)
                                                       : Width'(Target) - count_low_q;
  assign distance_high = count_i >= Width'(Target) ? count_i - Width'(Target)
                                                   : Width'(Target) - count_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= Idle;
      step_q      <= 3'd0;
      code_q      <= 4'd0;
      band_o      <= 4'b1000;
      timer_q     <= '0;
      count_low_q <= '0;
      restart_o   <= 1'b0;
      done_o      <= 1'b0;
    end else begin
      restart_o <= 1'b0;
      done_o    <= 1'b0;

      if (!active_i) begin
        phase_q <= Idle;
      end else begin
        case (phase_q)
          Idle: begin
            step_q  <= 3'd0;
            code_q  <= 4'd0;
            band_o  <= 4'b1000;
            timer_q <= '0;
            phase_q <= Settle;
          end

          Settle: begin
            timer_q <= timer_q + 1'b1;
            if (timer_q == TimerWidth'(SettleCycles - 1)) begin
              restart_o <= 1'b1;
              phase_q   <= Count;
            end
          end

          Count: begin
            if (valid_i) begin
              timer_q <= '0;
              phase_q <= Settle;
              step_q  <= step_q + 3'd1;
              case (step_q)
                // binary search, MSB first
                3'd0, 3'd1, 3'd2: begin
                  if (slow_enough) begin
                    code_q <= band_o;
                    band_o <= band_o | (4'b0100 >> step_q);
                  end else begin
                    band_o <= code_q | (4'b0100 >> step_q);
                  end
                end
                3'd3: begin
                  if (slow_enough) begin
                    code_q <= band_o;
                  end else begin
                    band_o <= code_q;
                  end
                end

                // neighbour recount
                3'd4: begin
                  count_low_q <= count_i;
                  if (code_q == 4'd15) begin
                    phase_q <= Finished;
                    done_o  <= 1'b1;
                  end else begin
                    band_o <= code_q + 4'd1;
                  end
                end
                default: begin
                  band_o  <= distance_high < distance_low ? code_q + 4'd1 : code_q;
                  phase_q <= Finished;
                  done_o  <= 1'b1;
                end
              endcase
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
