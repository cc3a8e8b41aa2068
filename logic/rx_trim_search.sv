// Offset trim of the four data samplers in parallel, a binary search on each sampler's ones count
// with the CTLE input held at common mode. The count at code +0 gives the sign, and the magnitude
// bits follow MSB first. A sampler that never crosses half keeps the end code and sets its cal_fail
// bit.
module rx_trim_search #(
  parameter int unsigned CountWidth = 10,
  parameter int unsigned Half       = 256
) (
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    active_i,
  output logic                    measure_o,
  input  logic                    measured_i,
  input  logic [4*CountWidth-1:0] ones_i,
  output logic [23:0]             trim_o,
  output logic [3:0]              cal_fail_o,
  output logic                    done_o
);

  typedef enum logic [1:0] {
    Idle,
    Measure,
    Finished
  } phase_e;

  phase_e     phase_q;
  logic [2:0] step_q;
  logic [3:0] sign_q;
  logic [19:0] magnitude_q;
  logic [19:0] kept;
  logic [3:0]  more_ones, fewer_ones, crossed;
  logic [4:0]  bit_mask;

  // magnitude bit of the step that was just measured
  assign bit_mask = 5'b10000 >> (step_q - 3'd1);

  // keep the bit while the count has not crossed half
  always_comb begin
    for (int i = 0; i < 4; i++) begin
      more_ones[i]  = ones_i[CountWidth*i +: CountWidth] > CountWidth'(Half);
      fewer_ones[i] = ones_i[CountWidth*i +: CountWidth] < CountWidth'(Half);
      crossed[i]    = sign_q[i] ? !more_ones[i] : !fewer_ones[i];
      kept[5*i +: 5] = crossed[i] ? magnitude_q[5*i +: 5] & ~bit_mask : magnitude_q[5*i +: 5];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= Idle;
      step_q      <= 3'd0;
      sign_q      <= 4'd0;
      magnitude_q <= '0;
      cal_fail_o  <= 4'd0;
      measure_o   <= 1'b0;
      done_o      <= 1'b0;
    end else begin
      measure_o <= 1'b0;
      done_o    <= 1'b0;

      if (!active_i) begin
        phase_q <= Idle;
      end else begin
        case (phase_q)
          Idle: begin
            step_q      <= 3'd0;
            sign_q      <= 4'd0;
            magnitude_q <= '0;
            cal_fail_o  <= 4'd0;
            measure_o   <= 1'b1;
            phase_q     <= Measure;
          end

          Measure: begin
            if (measured_i) begin
              step_q <= step_q + 3'd1;
              if (step_q == 3'd0) begin
                // sign at +0, negative for more ones than half
                sign_q      <= more_ones;
                magnitude_q <= {4{5'b10000}};
                measure_o   <= 1'b1;
              end else begin
                magnitude_q <= kept | {4{bit_mask >> 1}};
                if (step_q == 3'd5) begin
                  for (int i = 0; i < 4; i++) begin
                    cal_fail_o[i] <= kept[5*i +: 5] == 5'd31;
                  end
                  phase_q <= Finished;
                  done_o  <= 1'b1;
                end else begin
                  measure_o <= 1'b1;
                end
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      trim_o[6*i +: 6] = {sign_q[i], magnitude_q[5*i +: 5]};
    end
  end

endmodule
