// ---------------------------------------------------------------------------
// word_capture.sv  16-bit word from the demux byte bus
// ---------------------------------------------------------------------------
`default_nettype none

module word_capture (
  input  logic        rx_clk,
  input  logic        rx_reset_n,
  input  logic [7:0]  rx_data,
  output logic [15:0] word
);

  // Earlier byte on the falling edge, later byte on the rising edge
  logic [7:0] early;

  always_ff @(negedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) early <= '0;
    else             early <= rx_data;

  always_ff @(posedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) word <= '0;
    else             word <= {rx_data, early};

endmodule

`default_nettype wire
