// ---------------------------------------------------------------------------
// lock_detect.sv  frequency lock detector with hysteresis
// ---------------------------------------------------------------------------
`default_nettype none

module lock_detect #(
  parameter int WINDOW            = 2048,
  parameter int LOCK_COUNTS       = 1,
  parameter int UNLOCK_COUNTS     = 5,
  parameter int SSC_UNLOCK_COUNTS = 10,
  parameter int COUNT_BITS        = 14
) (
  input  logic                      ref_clk,
  input  logic                      rst_n,
  input  logic                      enable,
  input  logic                      start,
  input  logic                      ssc_en,

  input  logic                      rx_clk,
  input  logic                      rx_rst_n,

  output logic                      fa_sel,
  output logic                      locked,
  output logic                      window_done,
  output logic signed [COUNT_BITS:0] count_diff
);

  localparam int WINDOW_BITS = $clog2(WINDOW);

  // =========================================================================
  // rx_clk domain
  // =========================================================================

  // Reset release synchroniser
  // rx_clk is stopped while the VCO is off, so the reset must act without it.
  // A window that spans an rx reset is miscounted, so enable is held low
  // around every rx reset.
  logic       rx_reset_async_n;
  logic [1:0] rx_reset_sync;
  logic       rx_reset_n;

  assign rx_reset_async_n = rst_n & rx_rst_n;

  always_ff @(posedge rx_clk or negedge rx_reset_async_n)
    if (!rx_reset_async_n) rx_reset_sync <= 2'b00;
    else                   rx_reset_sync <= {rx_reset_sync[0], 1'b1};

  assign rx_reset_n = rx_reset_sync[1];

  // VCO cycle count, carried to ref_clk in Gray code
  logic [COUNT_BITS-1:0] rx_seen;

  count_crossing #(.COUNT_BITS(COUNT_BITS)) vco_counter (
    .rx_clk     (rx_clk),
    .rx_reset_n (rx_reset_n),
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .count      (rx_seen)
  );

  // =========================================================================
  // ref_clk domain
  // =========================================================================

  // Window judgement
  logic                       running;
  logic [WINDOW_BITS-1:0]     window_count;
  logic [COUNT_BITS-1:0]      rx_base;
  logic [COUNT_BITS-1:0]      rx_span;
  logic signed [COUNT_BITS:0] diff_now;
  logic [COUNT_BITS:0]        diff_size;
  logic                       window_end;
  logic [COUNT_BITS:0]        unlock_size;

  assign window_end = running && (window_count == WINDOW_BITS'(WINDOW - 1));
  assign rx_span    = rx_seen - rx_base;
  assign diff_now   = $signed({1'b0, rx_span}) - $signed((COUNT_BITS + 1)'(WINDOW));
  assign diff_size  = diff_now[COUNT_BITS] ? -diff_now : diff_now;

  // Exit threshold
  // A window of spread data reads up to 9 counts. ssc_en raises the exit above
  // that and leaves the entry at LOCK_COUNTS, because acquisition locks to ref_clk.
  assign unlock_size = ssc_en ? (COUNT_BITS + 1)'(SSC_UNLOCK_COUNTS)
                              : (COUNT_BITS + 1)'(UNLOCK_COUNTS);

  // Window control and hysteresis
  // start never resets the rx counter across the crossing. It takes the
  // synchronised count as the window base instead, and a window end does the
  // same for the next window, so both ends see the same synchroniser latency
  // and back-to-back windows lose no count.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      running      <= 1'b0;
      window_count <= '0;
      rx_base      <= '0;
      window_done  <= 1'b0;
      count_diff   <= '0;
      locked       <= 1'b0;
    end else begin
      window_done <= 1'b0;

      if (!enable) begin
        running      <= 1'b0;
        window_count <= '0;
        locked       <= 1'b0;
      end else if (start) begin
        running      <= 1'b1;
        window_count <= '0;
        rx_base      <= rx_seen;
      end else if (window_end) begin
        window_count <= '0;
        rx_base      <= rx_seen;
        window_done  <= 1'b1;
        count_diff   <= diff_now;
        if (locked) locked <= diff_size < unlock_size;
        else        locked <= diff_size <= (COUNT_BITS + 1)'(LOCK_COUNTS);
      end else if (running) begin
        window_count <= window_count + 1'b1;
      end
    end

  assign fa_sel = !locked;

endmodule

`default_nettype wire
