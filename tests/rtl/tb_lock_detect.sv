// ---------------------------------------------------------------------------
// tb_lock_detect.sv  self-checking bench for lock_detect
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_lock_detect;

  localparam real REF_PERIOD    = 8.0;
  localparam int  WINDOW        = 2048;
  localparam int  LOCK_COUNTS   = 1;
  localparam int  UNLOCK_COUNTS = 5;
  localparam int  SSC_UNLOCK    = 10;
  localparam int  COUNT_BITS    = 14;
  localparam real RESET_TIME    = 100.0;
  localparam real STOPPED_TIME  = 1000.0;

  logic ref_clk  = 1'b0;
  logic rx_clk   = 1'b0;
  logic rst_n    = 1'b1;
  logic rx_rst_n = 1'b1;
  logic enable   = 1'b0;
  logic start    = 1'b0;
  logic ssc_en   = 1'b0;

  logic                       fa_sel;
  logic                       locked;
  logic                       window_done;
  logic signed [COUNT_BITS:0] count_diff;

  int passed = 0;
  int failed = 0;

  lock_detect #(
    .WINDOW            (WINDOW),
    .LOCK_COUNTS       (LOCK_COUNTS),
    .UNLOCK_COUNTS     (UNLOCK_COUNTS),
    .SSC_UNLOCK_COUNTS (SSC_UNLOCK),
    .COUNT_BITS        (COUNT_BITS)
  ) dut (.*);

  // =========================================================================
  // Clocks
  // =========================================================================

  // Reference, rising edges at 4 + 8n ns
  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  // VCO divided by four
  // Every edge is placed at an absolute time computed in real arithmetic, so
  // rounding to the 1 fs grid never accumulates. The phase puts rx_clk edges
  // halfway between the points where they could meet a ref_clk edge, which
  // makes a window count exactly WINDOW + d.
  bit  rx_running = 1'b0;
  int  rx_setting = 0;
  real rx_period  = REF_PERIOD;
  real rx_origin  = 0.0;

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  initial begin : rx_generator
    int     setting;
    longint k;
    forever begin
      wait (rx_running);
      setting = rx_setting;
      k       = 0;
      while (rx_running && setting == rx_setting) begin
        wait_until(rx_origin + k * rx_period);
        rx_clk = 1'b1;
        wait_until(rx_origin + (k + 0.5) * rx_period);
        rx_clk = 1'b0;
        k++;
      end
    end
  end

  task automatic set_rx(input int d);
    longint edge_index;
    rx_period  = REF_PERIOD * WINDOW / (WINDOW + d);
    edge_index = longint'($realtime / REF_PERIOD) + 4;
    rx_origin  = REF_PERIOD / 2.0 + edge_index * REF_PERIOD
               + (700.5 * REF_PERIOD) / (WINDOW + d);
    rx_setting++;
    rx_running = 1'b1;
  endtask

  // =========================================================================
  // Tasks and functions
  // =========================================================================

  function automatic string signed_text(input int value);
    if (value > 0) return $sformatf("+%0d", value);
    return $sformatf("%0d", value);
  endfunction

  // Reduction XOR is x when any bit is x or z. Icarus 13 $isunknown flags
  // concatenations of single-bit nets that hold no x, so it is not used.
  function automatic bit state_unknown();
    return (^{fa_sel, locked, window_done, count_diff, dut.vco_counter.rx_gray}) === 1'bx;
  endfunction

  task automatic pulse_start();
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
  endtask

  // Outputs are registered, so they are read on the falling edge
  task automatic wait_window(output bit seen);
    int cycles;
    seen   = 1'b0;
    cycles = 0;
    while (!seen && cycles < 2 * WINDOW) begin
      @(negedge ref_clk);
      seen = window_done;
      cycles++;
    end
  endtask

  task automatic report(input bit ok, input string text);
    if (ok) passed++;
    else    failed++;
    $display("%-40s %s", text, ok ? "pass" : "FAIL");
  endtask

  function automatic bit state_ok(input bit expect_locked);
    return !state_unknown() && locked == expect_locked && fa_sel == !expect_locked;
  endfunction

  // =========================================================================
  // Cases
  // =========================================================================

  // Reset with rx_clk stopped through reset and for 1 us after
  task automatic run_reset();
    int  unknown_samples;
    real release_time;
    unknown_samples = 0;

    #1 rst_n = 1'b0;
    rx_rst_n = 1'b0;
    #1;

    while ($realtime < RESET_TIME) begin
      if (state_unknown()) unknown_samples++;
      #1;
    end

    rst_n        = 1'b1;
    rx_rst_n     = 1'b1;
    release_time = $realtime;

    fork
      begin
        #(STOPPED_TIME / 4.0);
        @(negedge ref_clk) enable = 1'b1;
        pulse_start();
      end
      while ($realtime < release_time + STOPPED_TIME) begin
        if (state_unknown()) unknown_samples++;
        #1;
      end
    join

    @(negedge ref_clk) enable = 1'b0;
    report(unknown_samples == 0 && fa_sel && !locked,
           $sformatf("reset    rx_clk stopped  unknown = %0d", unknown_samples));
  endtask

  // One window started from acquisition
  task automatic run_acquire(input int d);
    bit seen;
    bit expect_locked;
    expect_locked = (d >= -LOCK_COUNTS && d <= LOCK_COUNTS);

    @(negedge ref_clk) enable = 1'b0;
    set_rx(d);
    #100;
    @(negedge ref_clk) enable = 1'b1;
    pulse_start();
    wait_window(seen);

    report(seen && count_diff == d && state_ok(expect_locked),
           $sformatf("acquire  d = %-3s diff = %-7s locked = %0d%s",
                     signed_text(d), signed_text(count_diff), locked, ssc_en ? "  ssc" : ""));
  endtask

  // Lock at d = 0, then two back-to-back windows at d
  task automatic run_locked(input int d);
    bit seen;
    bit ok;
    bit expect_locked;
    int first_diff;
    int exit_counts;
    exit_counts   = ssc_en ? SSC_UNLOCK : UNLOCK_COUNTS;
    expect_locked = (d > -exit_counts && d < exit_counts);

    @(negedge ref_clk) enable = 1'b0;
    set_rx(0);
    #100;
    @(negedge ref_clk) enable = 1'b1;
    pulse_start();
    wait_window(seen);
    ok = seen && count_diff == 0 && state_ok(1'b1);

    set_rx(d);
    #100;
    pulse_start();
    wait_window(seen);
    first_diff = count_diff;
    ok &= seen && count_diff == d && state_ok(expect_locked);

    wait_window(seen);
    ok &= seen && count_diff == d && state_ok(expect_locked);

    report(ok, $sformatf("locked   d = %-3s diff = %-3s %-3s locked = %0d%s",
                         signed_text(d), signed_text(first_diff),
                         signed_text(count_diff), locked, ssc_en ? "  ssc" : ""));
  endtask

  // Idle with rx_clk stopped and its domain in reset, then wake and lock
  task automatic run_wake();
    bit seen;
    bit ok;
    int unknown_samples;
    unknown_samples = 0;

    @(negedge ref_clk) enable = 1'b0;
    rx_running = 1'b0;
    #20 rx_rst_n = 1'b0;
    repeat (500) begin
      #1;
      if (state_unknown()) unknown_samples++;
    end
    rx_rst_n = 1'b1;
    repeat (500) begin
      #1;
      if (state_unknown()) unknown_samples++;
    end
    ok = unknown_samples == 0 && fa_sel && !locked && dut.vco_counter.rx_gray == '0;

    set_rx(0);
    #100;
    @(negedge ref_clk) enable = 1'b1;
    pulse_start();
    wait_window(seen);
    ok &= seen && count_diff == 0 && state_ok(1'b1);

    report(ok, $sformatf("wake     d = 0   diff = %-7s locked = %0d",
                         signed_text(count_diff), locked));
  endtask

  // =========================================================================
  // Sequence
  // =========================================================================

  int offsets[]     = '{0, 1, -1, 2, -2, 4, -4, 5, -5, 6, -6};
  int ssc_offsets[] = '{2, -2, 5, -5, 9, -9, 10, -10, 11, -11};

  initial begin
    run_reset();

    foreach (offsets[i]) run_acquire(offsets[i]);
    foreach (offsets[i]) run_locked(offsets[i]);
    run_wake();

    // spread-spectrum mode, entry unchanged and exit raised
    ssc_en = 1'b1;
    foreach (offsets[i]) if (offsets[i] >= -2 && offsets[i] <= 2) run_acquire(offsets[i]);
    foreach (ssc_offsets[i]) run_locked(ssc_offsets[i]);
    ssc_en = 1'b0;

    $display("lock_detect: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lock_detect: %0d cases failed", failed);
    $finish;
  end

  // Watchdog
  initial begin
    #6ms;
    $display("lock_detect: %0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "lock_detect: watchdog expired");
  end

endmodule
