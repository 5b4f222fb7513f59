// ---------------------------------------------------------------------------
// word_capture.sv  16-bit word from the demux byte bus
// ---------------------------------------------------------------------------
`default_nettype none

module word_capture (
  input  logic        rx_clk,
  input  logic        rx_reset_n,
  input  logic        half_rate,
  input  logic [7:0]  rx_data,
  output logic [15:0] word,
  output logic        valid
);

  // Earlier byte on the falling edge, later byte on the rising edge
  logic [7:0] early;

  always_ff @(negedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) early <= '0;
    else             early <= rx_data;

  // Data bits at half rate
  // Bits 1, 3, 5 and 7 of each byte are then edge samples, so they are dropped.
  logic [7:0] half_bits;

  assign half_bits = {rx_data[6], rx_data[4], rx_data[2], rx_data[0],
                      early[6], early[4], early[2], early[0]};

  // Word, two cycles of eight bits at half rate
  // At half rate the word moves on by eight bits every cycle. valid marks every
  // second cycle, when it holds two new bytes.
  logic second;
  logic filled;

  always_ff @(posedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) begin
      word   <= '0;
      second <= 1'b0;
      filled <= 1'b0;
    end else if (half_rate) begin
      word   <= {half_bits, word[15:8]};
      second <= !second;
      filled <= second;
    end else begin
      word <= {rx_data, early};
    end

  assign valid = !half_rate || filled;

endmodule

`default_nettype wire
