`timescale 1ps/1ps
// Reset test of rx_logic: every output bit must be known from reset release on
module reset_tb;

  localparam int unsigned OutputBits = 4 + 24 + 1 + 1 + 1 + 3 + 1 + 2 + 1 + 32 + 32 + 1 + 1 + 4;
  localparam time CheckTime = 3_000_000;

  logic        ref_clk = 1'b0, clk2g = 1'b0, fb = 1'b0;
  logic        rst_n;
  logic [7:0]  d = 8'h00;
  logic        sig = 1'b1, vlow = 1'b0, vhigh = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = 4'h0;
  logic [31:0] pwdata = 32'h0;

  logic [3:0]  band;
  logic [23:0] trim;
  logic        cal, sel_bb, hold_mid, div_rst, word_clk, pready, locked;
  logic [2:0]  icp;
  logic [1:0]  boost;
  logic [31:0] word, prdata;
  logic [3:0]  cal_fail;

  rx_logic u_dut (
    .ref_clk_i  (ref_clk),
    .rst_ni     (rst_n),
    .clk2g_i    (clk2g),
    .d_i        (d),
    .fb_i       (fb),
    .sig_i      (sig),
    .vlow_i     (vlow),
    .vhigh_i    (vhigh),
    .band_o     (band),
    .trim_o     (trim),
    .cal_o      (cal),
    .sel_bb_o   (sel_bb),
    .hold_mid_o (hold_mid),
    .icp_o      (icp),
    .div_rst_o  (div_rst),
    .boost_o    (boost),
    .word_clk_o (word_clk),
    .word_o     (word),
    .psel_i     (psel),
    .penable_i  (penable),
    .pwrite_i   (pwrite),
    .paddr_i    (paddr),
    .pwdata_i   (pwdata),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .locked_o   (locked),
    .cal_fail_o (cal_fail)
  );

  // ref 125 MHz, clk2g 2 GHz, fb a little off ref
  always #4000 ref_clk = ~ref_clk;
  always #250 clk2g = ~clk2g;
  always #3999 fb = ~fb;

  // data changes away from the clk2g rising edge
  always @(negedge clk2g) d <= d + 8'd37;

  logic [OutputBits-1:0] outputs, ever_unknown;
  int unsigned samples;

  assign outputs = {band, trim, cal, sel_bb, hold_mid, icp, div_rst, boost, word_clk, word, prdata,
                    pready, locked, cal_fail};

  function automatic string bit_name(int unsigned index);
    int unsigned widths [14] = '{4, 24, 1, 1, 1, 3, 1, 2, 1, 32, 32, 1, 1, 4};
    string names [14] = '{"band_o", "trim_o", "cal_o", "sel_bb_o", "hold_mid_o", "icp_o",
                          "div_rst_o", "boost_o", "word_clk_o", "word_o", "prdata_o",
                          "pready_o", "locked_o", "cal_fail_o"};
    int unsigned top = OutputBits;
    for (int f = 0; f < 14; f++) begin
      if (index >= top - widths[f]) begin
        return $sformatf("%s[%0d]", names[f], index - (top - widths[f]));
      end
      top -= widths[f];
    end
    return "none";
  endfunction

  task automatic sample();
    for (int unsigned i = 0; i < OutputBits; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        ever_unknown[i] = 1'b1;
      end
    end
    samples++;
  endtask

  // reads of every register while the outputs are watched
  initial begin
    wait (rst_n === 1'b1);
    forever begin
      @(posedge ref_clk);
      psel    <= 1'b1;
      penable <= 1'b0;
      @(posedge ref_clk);
      penable <= 1'b1;
      @(posedge ref_clk);
      psel    <= 1'b0;
      penable <= 1'b0;
      paddr   <= paddr + 4'h1;
    end
  end

  initial begin
    int unsigned count;
    ever_unknown = '0;
    samples      = 0;
    rst_n        = 1'b1;
    #1000 rst_n  = 1'b0;
    #100_123 rst_n = 1'b1;

    // both clk2g edges from release, which covers the first word clock cycles
    sample();
    repeat (2 * CheckTime / 500) begin
      @(clk2g);
      #1 sample();
    end

    count = 0;
    for (int unsigned i = 0; i < OutputBits; i++) begin
      if (ever_unknown[i]) begin
        count++;
        $display("unknown after reset: %s", bit_name(i));
      end
    end
    $display("reset_tb samples = %0d", samples);
    $display("reset_tb output_bits = %0d", OutputBits);
    $display("reset_tb unknown_output_bits = %0d", count);
    $finish;
  end

endmodule
