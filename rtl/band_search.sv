// ---------------------------------------------------------------------------
// band_search.sv  VCO band search and band register
// ---------------------------------------------------------------------------
`default_nettype none

module band_search #(
  parameter int SETTLE_CYCLES = 32,
  parameter int COUNT_CYCLES  = 256,
  parameter int TOLERANCE     = 13,
  parameter int COUNT_BITS    = 12
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,

  input  logic                  start,
  input  logic                  cancel,
  input  logic                  forget,
  input  logic                  load,
  input  logic [3:0]            load_band,
  input  logic [COUNT_BITS-1:0] rx_count,

  output logic [3:0]            band,
  output logic                  done,
  output logic                  failed,
  output logic [COUNT_BITS-1:0] last_count
);

  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(COUNT_CYCLES);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,
    COUNT  = 2'd2
  } phase_t;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  phase_t                phase;
  logic [2:0]            step;
  logic [7:0]            timer;
  logic [COUNT_BITS-1:0] base;
  logic [3:0]            kept;
  logic                  kept_any;
  logic [COUNT_BITS-1:0] kept_count;
  logic [COUNT_BITS-1:0] trial_count;

  // Count of the step that ends this cycle
  logic [COUNT_BITS-1:0] count;
  logic                  count_end;
  logic                  settle_end;

  assign count      = rx_count - base;
  assign settle_end = (phase == SETTLE) && (timer == 8'(SETTLE_CYCLES - 1));
  assign count_end  = (phase == COUNT)  && (timer == 8'(COUNT_CYCLES - 1));

  // Steps 1 to 4, successive approximation from b3 down
  logic [3:0]            trial_bit;
  logic                  keep;
  logic [3:0]            kept_next;
  logic                  kept_any_next;
  logic [COUNT_BITS-1:0] kept_count_next;

  assign trial_bit       = 4'b1000 >> step;
  assign keep            = count <= TARGET;
  assign kept_next       = keep ? (kept | trial_bit) : kept;
  assign kept_any_next   = kept_any || keep;
  assign kept_count_next = keep ? count : kept_count;

  // Step 5, the nearer of k and k + 1
  // Band 1 was the fourth trial when no bit was kept, so the fifth step
  // measures band 0 in that case and takes band 1's count from the fourth.
  logic [COUNT_BITS-1:0] lower_count;
  logic [COUNT_BITS-1:0] upper_count;
  logic [COUNT_BITS-1:0] lower_distance;
  logic [COUNT_BITS-1:0] upper_distance;

  assign lower_count    = kept_any ? kept_count : count;
  assign upper_count    = kept_any ? count : trial_count;
  assign lower_distance = distance(lower_count);
  assign upper_distance = distance(upper_count);

  // Sequence
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      step        <= '0;
      timer       <= '0;
      base        <= '0;
      kept        <= '0;
      kept_any    <= 1'b0;
      kept_count  <= '0;
      trial_count <= '0;
      band        <= '0;
      done        <= 1'b0;
      failed      <= 1'b0;
      last_count  <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase    <= SETTLE;
        step     <= '0;
        timer    <= '0;
        kept     <= '0;
        kept_any <= 1'b0;
        band     <= 4'b1000;
        failed   <= 1'b0;
      end else if (cancel) begin
        phase <= IDLE;
        timer <= '0;
      end else if (settle_end) begin
        phase <= COUNT;
        timer <= '0;
        base  <= rx_count;
      end else if (count_end) begin
        last_count <= count;
        timer      <= '0;
        phase      <= SETTLE;
        step       <= step + 1'b1;

        if (step < 3'd3) begin
          kept       <= kept_next;
          kept_any   <= kept_any_next;
          kept_count <= kept_count_next;
          band       <= kept_next | (trial_bit >> 1);
        end else if (step == 3'd3) begin
          kept        <= kept_next;
          kept_any    <= kept_any_next;
          kept_count  <= kept_count_next;
          trial_count <= count;
          if (kept_next == 4'd15) begin
            phase  <= IDLE;
            band   <= 4'd15;
            done   <= 1'b1;
            failed <= distance(kept_count_next) > COUNT_BITS'(TOLERANCE);
          end else begin
            band <= kept_any_next ? kept_next + 1'b1 : 4'd0;
          end
        end else begin
          phase <= IDLE;
          done  <= 1'b1;
          if (upper_distance < lower_distance) begin
            band   <= kept + 1'b1;
            failed <= upper_distance > COUNT_BITS'(TOLERANCE);
          end else begin
            band   <= kept;
            failed <= lower_distance > COUNT_BITS'(TOLERANCE);
          end
        end
      end else if (phase != IDLE) begin
        timer <= timer + 1'b1;
      end

      // Band kept outside the search
      if (load)        band <= load_band;
      else if (forget) band <= '0;
    end

endmodule

`default_nettype wire
