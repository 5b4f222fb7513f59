// ---------------------------------------------------------------------------
// okapi_logic.sv  CDR training logic, top level
// ---------------------------------------------------------------------------
`default_nettype none

module okapi_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        rx_clk,
  input  logic [7:0]  rx_data,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        vco_en,
  output logic        div_rst,
  output logic [3:0]  band,
  output logic        fa_sel,
  output logic        vc_hold,
  output logic        ready,
  output logic        cal_fail,
  output logic        half_rate
);

  // =========================================================================
  // Nets
  // =========================================================================

  logic              enable;
  logic              idle;
  logic              force_band;
  logic              ssc_en;
  logic [3:0]        forced_band;
  logic              clear_errors;
  logic              half_rate_request;

  logic [3:0]        state;
  logic              search_start;
  logic              search_cancel;
  logic              search_done;
  logic              search_failed;
  logic              band_forget;
  logic              band_load;
  logic [11:0]       search_count;
  logic [11:0]       rx_count;

  logic              lock_enable;
  logic              lock_start;
  logic              locked;
  logic              window_done;
  logic signed [14:0] count_diff;

  logic              checker_restart;
  logic              synced;
  logic [15:0]       errors;
  logic              fa_return;
  logic              returns_clear;

  logic              rx_reset_n;
  logic [15:0]       word;
  logic              word_valid;
  logic              rx_restart;
  logic              rx_clear;
  logic              rx_synced;
  logic [15:0]       rx_errors;

  // =========================================================================
  // ref_clk domain
  // =========================================================================

  register_block registers (
    .ref_clk           (ref_clk),
    .rst_n             (rst_n),
    .reg_write         (reg_write),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .enable            (enable),
    .idle              (idle),
    .force_band        (force_band),
    .ssc_en            (ssc_en),
    .forced_band       (forced_band),
    .clear_errors      (clear_errors),
    .half_rate_request (half_rate_request),
    .state             (state),
    .ready             (ready),
    .cal_fail          (cal_fail),
    .locked            (locked),
    .synced            (synced),
    .band              (band),
    .half_rate         (half_rate),
    .count_diff        (count_diff),
    .errors            (errors),
    .fa_return         (fa_return),
    .returns_clear     (returns_clear),
    .search_count      (search_count)
  );

  sequencer control (
    .ref_clk           (ref_clk),
    .rst_n             (rst_n),
    .enable            (enable),
    .idle              (idle),
    .force_band        (force_band),
    .ssc_en            (ssc_en),
    .half_rate_request (half_rate_request),
    .search_done       (search_done),
    .search_failed     (search_failed),
    .search_start      (search_start),
    .search_cancel     (search_cancel),
    .band_forget       (band_forget),
    .band_load         (band_load),
    .window_done       (window_done),
    .locked            (locked),
    .checker_fresh     (synced),
    .lock_enable       (lock_enable),
    .lock_start        (lock_start),
    .checker_restart   (checker_restart),
    .fa_return         (fa_return),
    .returns_clear     (returns_clear),
    .state             (state),
    .vco_en            (vco_en),
    .div_rst           (div_rst),
    .vc_hold           (vc_hold),
    .ready             (ready),
    .cal_fail          (cal_fail),
    .half_rate         (half_rate)
  );

  band_search search (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .start      (search_start),
    .cancel     (search_cancel),
    .forget     (band_forget),
    .load       (band_load),
    .load_band  (forced_band),
    .rx_count   (rx_count),
    .band       (band),
    .done       (search_done),
    .failed     (search_failed),
    .last_count (search_count)
  );

  // =========================================================================
  // Crossings
  // =========================================================================

  // div_rst high holds the rx_clk domain in reset
  reset_sync rx_reset (
    .clk           (rx_clk),
    .async_reset_n (rst_n && !div_rst),
    .reset_n       (rx_reset_n)
  );

  lock_detect lock (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .enable      (lock_enable),
    .start       (lock_start),
    .ssc_en      (ssc_en),
    .rx_clk      (rx_clk),
    .rx_rst_n    (!div_rst),
    .fa_sel      (fa_sel),
    .locked      (locked),
    .window_done (window_done),
    .count_diff  (count_diff)
  );

  count_crossing #(.COUNT_BITS(12)) search_counter (
    .rx_clk     (rx_clk),
    .rx_reset_n (rx_reset_n),
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .count      (rx_count)
  );

  checker_crossing checker_link (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n),
    .hold            (div_rst),
    .restart_request (checker_restart),
    .clear_request   (clear_errors),
    .synced          (synced),
    .errors          (errors),
    .rx_clk          (rx_clk),
    .rx_reset_n      (rx_reset_n),
    .checker_synced  (rx_synced),
    .checker_errors  (rx_errors),
    .checker_restart (rx_restart),
    .checker_clear   (rx_clear)
  );

  // =========================================================================
  // rx_clk domain
  // =========================================================================

  // half_rate needs no synchroniser. It changes only in OFF, IDLE and FAIL,
  // while div_rst holds this domain in reset and rx_clk is stopped.
  word_capture capture (
    .rx_clk     (rx_clk),
    .rx_reset_n (rx_reset_n),
    .half_rate  (half_rate),
    .rx_data    (rx_data),
    .word       (word),
    .valid      (word_valid)
  );

  prbs_checker prbs (
    .rx_clk     (rx_clk),
    .rx_reset_n (rx_reset_n),
    .word       (word),
    .valid      (word_valid),
    .restart    (rx_restart),
    .clear      (rx_clear),
    .synced     (rx_synced),
    .errors     (rx_errors)
  );

endmodule

`default_nettype wire
