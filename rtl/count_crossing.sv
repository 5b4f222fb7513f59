// ---------------------------------------------------------------------------
// count_crossing.sv  rx_clk cycle count carried to ref_clk in Gray code
// ---------------------------------------------------------------------------
`default_nettype none

module count_crossing #(
  parameter int COUNT_BITS = 12
) (
  input  logic                  rx_clk,
  input  logic                  rx_reset_n,

  input  logic                  ref_clk,
  input  logic                  rst_n,
  output logic [COUNT_BITS-1:0] count
);

  // =========================================================================
  // rx_clk domain
  // =========================================================================

  logic [COUNT_BITS-1:0] rx_count;
  logic [COUNT_BITS-1:0] rx_count_next;
  logic [COUNT_BITS-1:0] rx_gray;

  assign rx_count_next = rx_count + 1'b1;

  always_ff @(posedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) begin
      rx_count <= '0;
      rx_gray  <= '0;
    end else begin
      rx_count <= rx_count_next;
      rx_gray  <= rx_count_next ^ (rx_count_next >> 1);
    end

  // =========================================================================
  // ref_clk domain
  // =========================================================================

  // Two-flop synchroniser, then back to binary
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] binary_sync;

  for (genvar i = 0; i < COUNT_BITS; i++) begin : g_binary
    assign binary_sync[i] = ^gray_sync[COUNT_BITS-1:i];
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_meta <= rx_gray;
      gray_sync <= gray_meta;
      count     <= binary_sync;
    end

endmodule

`default_nettype wire
