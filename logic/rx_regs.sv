// Control and status registers on ref, APB-style slave without wait states
module rx_regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [3:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,

  output logic        start_o,
  output logic        band_override_o,
  output logic        icp_override_o,
  output logic        boost_override_o,
  output logic [3:0]  trim_override_o,
  output logic [3:0]  band_o,
  output logic [2:0]  icp_o,
  output logic [1:0]  boost_o,
  output logic [23:0] trim_o,
  output logic        prbs_clear_o,

  input  logic [3:0]  state_i,
  input  logic        locked_i,
  input  logic        trimmed_i,
  input  logic [3:0]  cal_fail_i,
  input  logic [3:0]  band_found_i,
  input  logic        sig_i,
  input  logic        vlow_i,
  input  logic        vhigh_i,
  input  logic        prbs_in_sync_i,
  input  logic [23:0] trim_found_i,
  input  logic [15:0] prbs_errors_i,
  input  logic [11:0] fb_count_i,
  input  logic [15:0] word_count_i
);

  // word addresses
  localparam logic [3:0] AddrControl      = 4'h0;
  localparam logic [3:0] AddrOverride     = 4'h1;
  localparam logic [3:0] AddrTrimOverride = 4'h2;
  localparam logic [3:0] AddrCommand      = 4'h3;
  localparam logic [3:0] AddrStatus       = 4'h4;
  localparam logic [3:0] AddrTrimFound    = 4'h5;
  localparam logic [3:0] AddrPrbsErrors   = 4'h6;
  localparam logic [3:0] AddrRates        = 4'h7;

  logic write, read_setup;
  logic [31:0] read_data;

  assign write      = psel_i && penable_i && pwrite_i;
  assign read_setup = psel_i && !penable_i && !pwrite_i;
  assign pready_o   = 1'b1;

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_o          <= 1'b1;
      band_override_o  <= 1'b0;
      icp_override_o   <= 1'b0;
      boost_override_o <= 1'b0;
      trim_override_o  <= 4'd0;
      band_o           <= 4'd8;
      icp_o            <= 3'b111;
      boost_o          <= 2'b11;
      trim_o           <= '0;
      prbs_clear_o     <= 1'b0;
    end else begin
      prbs_clear_o <= write && paddr_i == AddrCommand && pwdata_i[0];
      if (write) begin
        case (paddr_i)
          AddrControl: begin
            start_o          <= pwdata_i[0];
            band_override_o  <= pwdata_i[1];
            icp_override_o   <= pwdata_i[2];
            boost_override_o <= pwdata_i[3];
            trim_override_o  <= pwdata_i[7:4];
          end
          AddrOverride: begin
            band_o  <= pwdata_i[3:0];
            icp_o   <= pwdata_i[6:4];
            boost_o <= pwdata_i[9:8];
          end
          AddrTrimOverride: begin
            trim_o <= pwdata_i[23:0];
          end
          default: ;
        endcase
      end
    end
  end

  // reads
  always_comb begin
    read_data = '0;
    case (paddr_i)
      AddrControl:      read_data = {24'd0, trim_override_o, boost_override_o, icp_override_o,
                                     band_override_o, start_o};
      AddrOverride:     read_data = {22'd0, boost_o, 1'b0, icp_o, band_o};
      AddrTrimOverride: read_data = {8'd0, trim_o};
      AddrStatus:       read_data = {12'd0, prbs_in_sync_i, vhigh_i, vlow_i, sig_i, band_found_i,
                                     cal_fail_i, 2'd0, trimmed_i, locked_i, state_i};
      AddrTrimFound:    read_data = {8'd0, trim_found_i};
      AddrPrbsErrors:   read_data = {16'd0, prbs_errors_i};
      AddrRates:        read_data = {word_count_i, 4'd0, fb_count_i};
      default:          read_data = '0;
    endcase
  end

  // Read data is taken in the setup phase and held through the access phase.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prdata_o <= '0;
    end else if (read_setup) begin
      prdata_o <= read_data;
    end
  end

endmodule
