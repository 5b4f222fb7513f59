// ---------------------------------------------------------------------------
// tb_reset.sv  okapi_logic outputs after reset with rx_clk stopped
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  localparam real REF_PERIOD   = 8.0;
  localparam real RESET_TIME   = 100.0;
  localparam real STOPPED_TIME = 1000.0;
  localparam real SAMPLE_STEP  = 1.0;

  logic        ref_clk   = 1'b0;
  logic        rst_n     = 1'b1;
  logic        rx_clk    = 1'b0;
  logic [7:0]  rx_data   = '0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;

  logic [15:0] reg_rdata;
  logic        vco_en;
  logic        div_rst;
  logic [3:0]  band;
  logic        fa_sel;
  logic        vc_hold;
  logic        ready;
  logic        cal_fail;
  logic        half_rate;

  okapi_logic dut (.*);

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  // Unknown bits, counted one by one
  function automatic int unknown_bits(input logic [31:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // Every output, with reg_rdata read at every address
  task automatic sample(inout longint total, inout longint samples);
    total += unknown_bits({vco_en, div_rst, band, fa_sel, vc_hold, ready, cal_fail, half_rate}, 11);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.001;
      total += unknown_bits({16'd0, reg_rdata}, 16);
    end
    samples++;
  endtask

  initial begin : run
    longint total;
    longint samples;
    real    release_time;

    total   = 0;
    samples = 0;
    #1 rst_n = 1'b0;
    while ($realtime < 1.0 + RESET_TIME) begin
      #(SAMPLE_STEP / 2.0);
      sample(total, samples);
      #(SAMPLE_STEP / 2.0 - 0.016);
    end

    rst_n        = 1'b1;
    release_time = $realtime;
    while ($realtime < release_time + STOPPED_TIME) begin
      #(SAMPLE_STEP / 2.0);
      sample(total, samples);
      #(SAMPLE_STEP / 2.0 - 0.016);
    end

    $display("samples = %0d", samples);
    $display("reset_x_bits = %0d", total);
    $finish;
  end

endmodule
