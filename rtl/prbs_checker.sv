// ---------------------------------------------------------------------------
// prbs_checker.sv  self-synchronising PRBS7 checker, x^7 + x^6 + 1
// ---------------------------------------------------------------------------
`default_nettype none

module prbs_checker #(
  parameter int SYNC_BITS = 64
) (
  input  logic        rx_clk,
  input  logic        rx_reset_n,
  input  logic [15:0] word,
  input  logic        valid,
  input  logic        restart,
  input  logic        clear,
  output logic        synced,
  output logic [15:0] errors
);

  // Prediction from the seven bits before each bit
  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] mismatch;

  assign stream = {word, history};

  always_comb
    for (int i = 0; i < 16; i++)
      mismatch[i] = word[i] ^ stream[i] ^ stream[i+1];

  // Mismatch count and clean tail of the word
  logic [4:0] mismatch_count;
  logic [4:0] clean_tail;

  always_comb begin
    mismatch_count = '0;
    for (int i = 0; i < 16; i++)
      mismatch_count = mismatch_count + 5'(mismatch[i]);
  end

  always_comb begin
    clean_tail = 5'd16;
    for (int i = 0; i < 16; i++)
      if (mismatch[i]) clean_tail = 5'(15 - i);
  end

  // Run of correct predictions
  // An all-zero word obeys the recurrence, but PRBS7 never holds more than
  // six zeros in a row, so a zero word never counts towards sync. A stuck
  // bus would otherwise sync.
  logic [6:0] run;
  logic       word_clean;
  logic [6:0] run_next;

  assign word_clean = (mismatch == '0) && (word != '0);

  always_comb
    if (!word_clean)                   run_next = 7'(clean_tail);
    else if (run >= 7'(SYNC_BITS - 16)) run_next = 7'(SYNC_BITS);
    else                               run_next = run + 7'd16;

  // Saturating error count
  // A word's mismatches are registered first and added a cycle later, because
  // the count and the sum together overran the 5 ns rx_clk period at the slow
  // corner. An invalid word registers no count, but the count of the valid word
  // before it is still added.
  logic [4:0]  counted;
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors} + 17'(counted);

  always_ff @(posedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) begin
      history <= '0;
      run     <= '0;
      synced  <= 1'b0;
      counted <= '0;
      errors  <= '0;
    end else begin
      if (valid) history <= word[15:9];

      if (restart) begin
        run     <= '0;
        synced  <= 1'b0;
        counted <= '0;
        errors  <= '0;
      end else begin
        if (valid) begin
          run <= run_next;
          if (run_next >= 7'(SYNC_BITS)) synced <= 1'b1;
        end

        counted <= (valid && synced && !clear) ? mismatch_count : '0;
        if (clear) errors <= '0;
        else       errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
      end
    end

endmodule

`default_nettype wire
