// ---------------------------------------------------------------------------
// register_block.sv  control and status registers
// ---------------------------------------------------------------------------
`default_nettype none

module register_block (
  input  logic               ref_clk,
  input  logic               rst_n,

  // Bus
  input  logic               reg_write,
  input  logic [3:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  // CTRL
  output logic               enable,
  output logic               idle,
  output logic               force_band,
  output logic               ssc_en,
  output logic [3:0]         forced_band,
  output logic               clear_errors,
  output logic               half_rate_request,

  // Status sources
  input  logic [3:0]         state,
  input  logic               ready,
  input  logic               cal_fail,
  input  logic               locked,
  input  logic               synced,
  input  logic [3:0]         band,
  input  logic               half_rate,
  input  logic signed [14:0] count_diff,
  input  logic [15:0]        errors,
  input  logic               fa_return,
  input  logic               returns_clear,
  input  logic [11:0]        search_count
);

  localparam logic [3:0] CTRL         = 4'd0;
  localparam logic [3:0] STATUS       = 4'd1;
  localparam logic [3:0] COUNT_DIFF   = 4'd2;
  localparam logic [3:0] ERRORS       = 4'd3;
  localparam logic [3:0] FA_RETURNS   = 4'd4;
  localparam logic [3:0] SEARCH_COUNT = 4'd5;

  // CTRL, clear_errors reads back for the one cycle it is set
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable            <= 1'b0;
      idle              <= 1'b0;
      force_band        <= 1'b0;
      ssc_en            <= 1'b0;
      forced_band       <= '0;
      clear_errors      <= 1'b0;
      half_rate_request <= 1'b0;
    end else begin
      clear_errors <= 1'b0;
      if (reg_write && reg_addr == CTRL) begin
        enable            <= reg_wdata[0];
        idle              <= reg_wdata[1];
        force_band        <= reg_wdata[2];
        ssc_en            <= reg_wdata[3];
        forced_band       <= reg_wdata[7:4];
        clear_errors      <= reg_wdata[8];
        half_rate_request <= reg_wdata[9];
      end
    end

  // FA_RETURNS, saturating
  logic [15:0] fa_returns;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                               fa_returns <= '0;
    else if (returns_clear)                   fa_returns <= '0;
    else if (fa_return && fa_returns != '1)   fa_returns <= fa_returns + 1'b1;

  // Read
  logic signed [15:0] count_diff_wide;

  assign count_diff_wide = {count_diff[14], count_diff};

  always_comb
    case (reg_addr)
      CTRL:         reg_rdata = {6'd0, half_rate_request, clear_errors, forced_band, ssc_en,
                                 force_band, idle, enable};
      STATUS:       reg_rdata = {3'd0, half_rate, band, synced, locked, cal_fail, ready, state};
      COUNT_DIFF:   reg_rdata = count_diff_wide;
      ERRORS:       reg_rdata = errors;
      FA_RETURNS:   reg_rdata = fa_returns;
      SEARCH_COUNT: reg_rdata = {4'd0, search_count};
      default:      reg_rdata = '0;
    endcase

endmodule

`default_nettype wire
