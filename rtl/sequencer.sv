// ---------------------------------------------------------------------------
// sequencer.sv  wake-up and training sequencer
// ---------------------------------------------------------------------------
`default_nettype none

module sequencer #(
  parameter int START_CYCLES      = 250,
  parameter int WAKE_START_CYCLES = 125,
  parameter int DIVIDER_CYCLES    = 125,
  parameter int PLL_CYCLES        = 625,
  parameter int WAKE_PLL_CYCLES   = 375,
  parameter int TRACK_CYCLES      = 4096,
  parameter int SSC_SETTLE_CYCLES = 125,
  parameter int LOCK_WINDOWS      = 4
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  // Control register
  input  logic       enable,
  input  logic       idle,
  input  logic       force_band,
  input  logic       ssc_en,
  input  logic       half_rate_request,

  // Band search
  input  logic       search_done,
  input  logic       search_failed,
  output logic       search_start,
  output logic       search_cancel,
  output logic       band_forget,
  output logic       band_load,

  // Lock detector and checker
  input  logic       window_done,
  input  logic       locked,
  input  logic       checker_fresh,
  output logic       lock_enable,
  output logic       lock_start,
  output logic       checker_restart,
  output logic       fa_return,
  output logic       returns_clear,

  // Analog controls and status
  output logic [3:0] state,
  output logic       vco_en,
  output logic       div_rst,
  output logic       vc_hold,
  output logic       ready,
  output logic       cal_fail,
  output logic       half_rate
);

  typedef enum logic [3:0] {
    OFF    = 4'd0,
    START  = 4'd1,
    SEARCH = 4'd2,
    PLL    = 4'd3,
    LOCK   = 4'd4,
    TRACK  = 4'd5,
    READY  = 4'd6,
    IDLE   = 4'd7,
    FAIL   = 4'd8
  } state_t;

  state_t      current;
  state_t      next;
  logic        running;
  logic        next_running;

  // Time in the present state
  logic [12:0] elapsed;
  logic [12:0] elapsed_next;
  logic [12:0] duration;
  logic        timer_end;

  // Training history
  logic        cold;
  logic        cold_next;
  logic        retried;
  logic        retried_next;
  logic [2:0]  misses;
  logic [2:0]  misses_next;
  logic        band_valid;
  logic        band_valid_next;
  logic        lock_failed;

  function automatic logic is_running(input state_t value);
    return value == START || value == SEARCH || value == PLL ||
           value == LOCK  || value == TRACK  || value == READY;
  endfunction

  assign state        = current;
  assign running      = is_running(current);
  assign next_running = is_running(next);

  // Durations, cold (with a search) or at wake
  always_comb
    case (current)
      START:   duration = cold ? 13'(START_CYCLES) : 13'(WAKE_START_CYCLES);
      PLL:     duration = cold ? 13'(PLL_CYCLES)   : 13'(WAKE_PLL_CYCLES);
      default: duration = 13'(TRACK_CYCLES);
    endcase

  assign timer_end = elapsed == duration - 1'b1;

  // Lock failure after four windows or a TRACK time-out
  assign lock_failed = (current == LOCK && window_done && !locked &&
                        misses == 3'(LOCK_WINDOWS - 1)) ||
                       (current == TRACK && timer_end && !checker_fresh &&
                        !(window_done && !locked));

  // =========================================================================
  // Next state
  // =========================================================================

  always_comb begin
    next            = current;
    cold_next       = cold;
    retried_next    = retried;
    misses_next     = misses;
    band_valid_next = band_valid;
    search_start    = 1'b0;
    band_load       = 1'b0;
    checker_restart = 1'b0;
    fa_return       = 1'b0;
    returns_clear   = 1'b0;

    if (!enable) begin
      next            = OFF;
      band_valid_next = 1'b0;
    end else if (idle && running) begin
      next = IDLE;
    end else begin
      case (current)
        OFF: begin
          next          = START;
          cold_next     = 1'b1;
          retried_next  = 1'b0;
          returns_clear = 1'b1;
          if (force_band) begin
            band_load       = 1'b1;
            band_valid_next = 1'b1;
          end
        end

        // A wake with no band found yet runs the cold sequence
        IDLE:
          if (!idle) begin
            next          = START;
            cold_next     = !band_valid && !force_band;
            retried_next  = 1'b0;
            returns_clear = 1'b1;
            if (force_band) begin
              band_load       = 1'b1;
              band_valid_next = 1'b1;
            end
          end

        START:
          if (timer_end) begin
            if (cold && !force_band) begin
              next            = SEARCH;
              search_start    = 1'b1;
              band_valid_next = 1'b0;
            end else begin
              next = PLL;
            end
          end

        SEARCH:
          if (search_done) begin
            if (search_failed) begin
              next = FAIL;
            end else begin
              next            = PLL;
              band_valid_next = 1'b1;
            end
          end

        PLL:
          if (timer_end) begin
            next        = LOCK;
            misses_next = '0;
          end

        LOCK:
          if (window_done) begin
            if (locked) begin
              next            = TRACK;
              checker_restart = 1'b1;
            end else begin
              misses_next = misses + 1'b1;
            end
          end

        // Spread data can be 5300 ppm off the PLL's frequency at the handover, and
        // the phase loop may slip a UI while it pulls in. With ssc_en the checker is
        // therefore restarted again once the pull-in is over, and only that sync counts.
        TRACK:
          if (window_done && !locked) begin
            next        = LOCK;
            misses_next = '0;
            fa_return   = 1'b1;
          end else if (ssc_en && elapsed == 13'(SSC_SETTLE_CYCLES - 1)) begin
            checker_restart = 1'b1;
          end else if (checker_fresh && (!ssc_en || elapsed >= 13'(SSC_SETTLE_CYCLES))) begin
            next         = READY;
            retried_next = 1'b0;
          end

        READY:
          if (window_done && !locked) begin
            next        = LOCK;
            misses_next = '0;
            fa_return   = 1'b1;
          end

        default: next = current;
      endcase

      // A second failure ends training, a first one searches again
      if (lock_failed) begin
        cold_next = 1'b1;
        if (retried) begin
          next = FAIL;
        end else begin
          retried_next = 1'b1;
          if (force_band) begin
            next = PLL;
          end else begin
            next            = SEARCH;
            search_start    = 1'b1;
            band_valid_next = 1'b0;
          end
        end
      end
    end
  end

  assign elapsed_next = (next != current) ? '0 : elapsed + 1'b1;

  // =========================================================================
  // State and registered outputs
  // =========================================================================

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      current     <= OFF;
      elapsed     <= '0;
      cold        <= 1'b1;
      retried     <= 1'b0;
      misses      <= '0;
      band_valid  <= 1'b0;
      vco_en      <= 1'b0;
      div_rst     <= 1'b1;
      vc_hold     <= 1'b1;
      ready       <= 1'b0;
      cal_fail    <= 1'b0;
      lock_enable <= 1'b0;
      lock_start  <= 1'b0;
      half_rate   <= 1'b0;
    end else begin
      current    <= next;
      elapsed    <= elapsed_next;
      cold       <= cold_next;
      retried    <= retried_next;
      misses     <= misses_next;
      band_valid <= band_valid_next;

      vco_en      <= next_running;
      div_rst     <= next == OFF || next == IDLE || next == FAIL ||
                     (next == START && elapsed_next < 13'(DIVIDER_CYCLES));
      vc_hold     <= next == OFF || next == START || next == SEARCH ||
                     next == IDLE || next == FAIL;
      ready       <= next == READY;
      cal_fail    <= next == FAIL;
      lock_enable <= next == LOCK || next == TRACK || next == READY;
      lock_start  <= current == PLL && next == LOCK;

      // The rate follows its request only in OFF, IDLE and FAIL, where div_rst
      // is already high and stays high into START. A write while the loop runs
      // therefore waits for the next idle.
      if (!running) half_rate <= half_rate_request;
    end

  assign search_cancel = current != SEARCH;
  assign band_forget   = current == OFF;

endmodule

`default_nettype wire
