// ---------------------------------------------------------------------------
// tb_okapi_logic.sv  sequencer bench with a behavioural analog side
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_okapi_logic;

  localparam real REF_PERIOD = 8.0;
  localparam real RX_TARGET  = 125.0;     // MHz, VCO / 4 at 2 Gb/s
  localparam real BAND_RATIO = 1.065;
  localparam real FINE_RANGE = 0.10;      // fractional tuning at either rail
  localparam real PLL_RATE   = 0.016;     // fraction of the error removed each ref_clk cycle

  localparam logic [3:0] CTRL         = 4'd0;
  localparam logic [3:0] STATUS       = 4'd1;
  localparam logic [3:0] COUNT_DIFF   = 4'd2;
  localparam logic [3:0] ERRORS       = 4'd3;
  localparam logic [3:0] FA_RETURNS   = 4'd4;
  localparam logic [3:0] SEARCH_COUNT = 4'd5;

  localparam int OFF = 0, START = 1, SEARCH = 2, PLL = 3, LOCK = 4, TRACK = 5,
                 READY = 6, IDLE = 7, FAIL = 8;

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

  int passed = 0;
  int failed = 0;

  okapi_logic dut (.*);

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  // =========================================================================
  // Analog stand-in
  // =========================================================================

  // rx_clk frequency of band 0 at vc_mid, bands geometric
  real band_base = RX_TARGET / BAND_RATIO ** 7;
  real fine      = 0.0;      // vctrl from vc_mid, -1 to 1 over the fine range
  real data_ppm  = 0.0;
  bit  vco_dead  = 1'b0;
  bit  pll_stuck = 1'b0;
  bit  corrupt   = 1'b0;
  bit  flip_one  = 1'b0;

  // Line at 1 Gb/s, with a counting byte in place of PRBS7 while pattern is set
  bit         line_half    = 1'b0;
  bit         pattern      = 1'b0;
  bit         flip_edge    = 1'b0;
  logic [7:0] pattern_byte = 8'h5B;

  function automatic real band_frequency(input int index);
    return band_base * BAND_RATIO ** index;
  endfunction

  function automatic real data_frequency();
    return RX_TARGET * (1.0 + data_ppm * 1e-6);
  endfunction

  function automatic real clamp(input real value);
    if (value > 1.0)  return 1.0;
    if (value < -1.0) return -1.0;
    return value;
  endfunction

  function automatic real rx_frequency();
    return band_frequency(band) * (1.0 + FINE_RANGE * fine);
  endfunction

  // vctrl pinned, pulled by the PLL or carried by an ideal phase loop
  always @(posedge ref_clk) begin
    if (!vco_en || vc_hold)
      fine = 0.0;
    else if (pll_stuck)
      fine = -1.0;
    else if (fa_sel)
      fine = fine + PLL_RATE * (clamp((RX_TARGET / band_frequency(band) - 1.0) / FINE_RANGE) - fine);
    else
      fine = clamp((data_frequency() / band_frequency(band) - 1.0) / FINE_RANGE);
  end

  // PRBS7 source, b[n] = b[n-7] ^ b[n-6]
  logic [6:0] prbs_state = 7'h7F;

  function automatic logic [15:0] prbs_bits(input int count);
    logic [15:0] value = '0;
    for (int i = 0; i < count; i++) begin
      value[i]   = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], value[i]};
    end
    return value;
  endfunction

  function automatic logic [15:0] next_word();
    logic [15:0] value;
    value = prbs_bits(16);
    if (corrupt) value = value ^ 16'(($urandom & 16'hFFFF) | 16'h0101);
    if (flip_one) begin
      value[5] = !value[5];
      flip_one = 1'b0;
    end
    return value;
  endfunction

  // Eight data bits on the even bus bits, each followed by its inverse as the edge sample
  logic [7:0] half_data;
  bit         half_known;

  function automatic logic [15:0] next_half_word();
    logic [15:0] value;
    half_known = pattern;
    if (pattern) begin
      half_data    = pattern_byte;
      pattern_byte = pattern_byte + 8'h35;
    end else begin
      half_data = 8'(prbs_bits(8));
    end
    for (int i = 0; i < 8; i++) begin
      value[2 * i]     = half_data[i];
      value[2 * i + 1] = !half_data[i];
    end
    value[10] = value[10] ^ flip_one;
    value[3]  = value[3] ^ flip_edge;
    flip_one  = 1'b0;
    flip_edge = 1'b0;
    return value;
  endfunction

  // Data bytes and their origin for the last two rising edges, latest first
  logic [7:0] taken_data[2];
  bit         taken_known[2];

  // rx_clk and the demux bus, which changes a quarter period from each edge
  initial begin : rx_generator
    real         period;
    logic [15:0] value;
    logic [7:0]  value_data;
    bit          value_known;
    forever begin
      if (!vco_en || div_rst || vco_dead) begin
        rx_clk = 1'b0;
        #1;
      end else begin
        period = 1000.0 / rx_frequency();
        rx_clk = 1'b1;
        taken_data[1]  = taken_data[0];
        taken_known[1] = taken_known[0];
        taken_data[0]  = value_data;
        taken_known[0] = value_known;
        value_known    = 1'b0;
        if (line_half) begin
          value       = next_half_word();
          value_data  = half_data;
          value_known = half_known;
        end else begin
          value = next_word();
        end
        #(period / 4.0) rx_data = value[7:0];
        #(period / 4.0) rx_clk  = 1'b0;
        #(period / 4.0) rx_data = value[15:8];
        #(period / 4.0);
      end
    end
  end

  // =========================================================================
  // Bus and checks
  // =========================================================================

  task automatic write_reg(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  function automatic int current_state();
    return int'(dut.state);
  endfunction

  // Wait for a state; returns the time in us, or -1 on time-out
  task automatic wait_state(input int wanted, input real limit_us, output real time_us);
    real begin_time;
    begin_time = $realtime;
    time_us    = -1.0;
    while ($realtime - begin_time < limit_us * 1000.0) begin
      @(negedge ref_clk);
      if (current_state() == wanted) begin
        time_us = ($realtime - begin_time) / 1000.0;
        return;
      end
    end
  endtask

  task automatic report(input bit ok, input string text);
    if (ok) passed++;
    else    failed++;
    $display("%-64s %s", text, ok ? "pass" : "FAIL");
  endtask

  // States visited, entry cycles, the div_rst release and the rate changes
  bit      seen_search;
  longint  cycle = 0;
  longint  entered[9];
  longint  div_released;
  int      previous = OFF;
  logic    div_rst_before = 1'b1;
  logic    rate_before    = 1'b0;
  longint  rate_changed;
  int      rate_changes   = 0;
  int      rate_misplaced = 0;

  always @(negedge ref_clk) begin
    cycle++;
    if (current_state() == SEARCH) seen_search = 1'b1;
    if (current_state() != previous) entered[current_state()] = cycle;
    if (div_rst_before && !div_rst) div_released = cycle;
    if (half_rate !== rate_before) begin
      rate_changed = cycle;
      rate_changes++;
      if (!(previous == OFF || previous == IDLE || previous == FAIL) ||
          !div_rst_before || !div_rst || dut.rx_reset_n !== 1'b0)
        rate_misplaced++;
    end
    previous       = current_state();
    div_rst_before = div_rst;
    rate_before    = half_rate;
  end

  // Half-rate words against the pattern bytes taken by the last two rising edges
  int   pattern_words  = 0;
  int   pattern_wrong  = 0;
  int   pattern_cycles = 0;
  int   valid_repeated = 0;
  bit   valid_seen     = 1'b0;
  logic valid_before;

  always @(negedge rx_clk)
    if (dut.rx_reset_n && half_rate && taken_known[0] && taken_known[1]) begin
      pattern_cycles++;
      if (valid_seen && dut.word_valid === valid_before) valid_repeated++;
      if (dut.word_valid) begin
        valid_seen = 1'b1;
        pattern_words++;
        if (dut.word !== {taken_data[0], taken_data[1]}) pattern_wrong++;
      end
      valid_before = dut.word_valid;
    end else begin
      valid_seen = 1'b0;
    end

  task automatic power_up();
    write_reg(CTRL, 16'h0000);
    data_ppm  = 0.0;
    vco_dead  = 1'b0;
    pll_stuck = 1'b0;
    corrupt   = 1'b0;
    line_half = 1'b0;
    pattern   = 1'b0;
    #200;
  endtask

  // =========================================================================
  // Cases
  // =========================================================================

  // Cold start with the target at a given place between bands
  task automatic run_cold(input string name, input real base, input int expect_band);
    real         time_us;
    logic [15:0] status;
    logic [15:0] diff;
    logic [15:0] count;
    power_up();
    band_base = base;
    write_reg(CTRL, 16'h0001);
    wait_state(READY, 150.0, time_us);
    read_reg(STATUS, status);
    read_reg(COUNT_DIFF, diff);
    read_reg(SEARCH_COUNT, count);
    if (name == "centre")
      report(entered[SEARCH] - entered[START] == 250 && div_released - entered[START] == 125 &&
             entered[PLL] - entered[SEARCH] == 5 * (32 + 256) + 1 &&
             entered[LOCK] - entered[PLL] == 625,
             $sformatf("cold timing START %0d div_rst %0d SEARCH %0d PLL %0d cycles",
                       entered[SEARCH] - entered[START], div_released - entered[START],
                       entered[PLL] - entered[SEARCH], entered[LOCK] - entered[PLL]));
    report(time_us > 0.0 && band == expect_band && status[11:8] == expect_band &&
           status[4] && !status[5] && status[6] && status[7] && !fa_sel && !vc_hold &&
           $signed(diff) >= -1 && $signed(diff) <= 1,
           $sformatf("cold %-12s band %2d (expect %2d) ready %6.2f us count %0d",
                     name, band, expect_band, time_us, count));
  endtask

  // Calibration that cannot succeed
  task automatic run_fail(input string name, input real limit_us);
    real         time_us;
    logic [15:0] status;
    wait_state(FAIL, limit_us, time_us);
    read_reg(STATUS, status);
    report(time_us > 0.0 && cal_fail && status[5] && status[3:0] == FAIL && !ready,
           $sformatf("fail %-12s cal_fail at %6.2f us", name, time_us));
    write_reg(CTRL, 16'h0000);
    repeat (2) @(negedge ref_clk);
    report(!cal_fail && band == 0 && current_state() == OFF && !vco_en && div_rst,
           $sformatf("fail %-12s cleared by enable low", name));
  endtask

  // Idle and wake at a given phase of the reference window
  task automatic run_wake(input int phase);
    real         time_us;
    logic [3:0]  kept;
    logic [15:0] returns;
    bit          ok;
    kept = band;
    write_reg(CTRL, 16'h0003);
    repeat (3) @(negedge ref_clk);
    ok = current_state() == IDLE && !vco_en && div_rst && vc_hold && fa_sel && !ready &&
         band == kept && dut.rx_reset_n == 1'b0;
    #(5000.0 + phase * 2048.0 * REF_PERIOD / 8.0);
    seen_search = 1'b0;
    write_reg(CTRL, 16'h0001);
    wait_state(READY, 40.0, time_us);
    read_reg(FA_RETURNS, returns);
    report(ok && time_us > 0.0 && time_us < 25.0 && !seen_search && band == kept &&
           returns == 0 && entered[PLL] - entered[START] == 125 &&
           div_released == entered[PLL] && entered[LOCK] - entered[PLL] == 375,
           $sformatf("wake phase %0d band %2d ready %6.2f us", phase, band, time_us));
  endtask

  // Data corrupted when TRACK starts, so ready waits for clean data
  task automatic run_corrupt_wake();
    real time_us;
    real clean_at;
    write_reg(CTRL, 16'h0003);
    #5000;
    write_reg(CTRL, 16'h0001);
    wait_state(TRACK, 40.0, time_us);
    corrupt = 1'b1;
    #2000 corrupt = 1'b0;
    clean_at = $realtime;
    wait_state(READY, 40.0, time_us);
    report(time_us > 0.0 && $realtime > clean_at + 64 * 0.5,
           $sformatf("wake with data corrupted for 2 us in TRACK, ready %.2f us later",
                     ($realtime - clean_at) / 1000.0));
  endtask

  // One flipped data bit gives three counts
  task automatic run_errors(input string name, input logic [15:0] control);
    logic [15:0] errors;
    logic [15:0] cleared;
    read_reg(ERRORS, errors);
    flip_one = 1'b1;
    #500;
    read_reg(ERRORS, errors);
    write_reg(CTRL, control | 16'h0100);
    #500;
    read_reg(ERRORS, cleared);
    report(errors == 3 && cleared == 0 && ready,
           $sformatf("%s one bit flipped %0d, after clear %0d", name, errors, cleared));
  endtask

  // Data off by six counts while ready, then back
  task automatic run_unlock();
    real         time_us;
    logic [15:0] returns;
    logic [15:0] diff;
    data_ppm = 3000.0;
    wait_state(LOCK, 40.0, time_us);
    read_reg(COUNT_DIFF, diff);
    read_reg(FA_RETURNS, returns);
    data_ppm = 0.0;
    report(time_us > 0.0 && returns == 1 && fa_sel && !ready && $signed(diff) >= 5,
           $sformatf("unlock at +3000 ppm after %6.2f us, diff %0d", time_us, $signed(diff)));
    wait_state(READY, 60.0, time_us);
    read_reg(FA_RETURNS, returns);
    report(time_us > 0.0 && returns == 1,
           $sformatf("relock at 0 ppm after %6.2f us", time_us));
  endtask

  // Lock held at +1000 ppm (two counts)
  task automatic run_hold_ppm();
    real         time_us;
    logic [15:0] returns;
    logic [15:0] diff;
    data_ppm = 1000.0;
    wait_state(LOCK, 70.0, time_us);
    read_reg(COUNT_DIFF, diff);
    read_reg(FA_RETURNS, returns);
    data_ppm = 0.0;
    report(time_us < 0.0 && returns == 0 && ready && $signed(diff) == 2,
           $sformatf("hold at +1000 ppm, diff %0d, returns %0d", $signed(diff), returns));
  endtask

  // Spread-spectrum mode: eight counts held with ssc_en, lost without it
  task automatic run_ssc_hold();
    real         time_us;
    logic [15:0] earlier;
    logic [15:0] returns;
    logic [15:0] diff;
    logic [15:0] control;
    read_reg(FA_RETURNS, earlier);
    write_reg(CTRL, 16'h0009);
    read_reg(CTRL, control);
    data_ppm = -4000.0;
    wait_state(LOCK, 70.0, time_us);
    read_reg(COUNT_DIFF, diff);
    read_reg(FA_RETURNS, returns);
    report(time_us < 0.0 && returns == earlier && ready && control[3] && $signed(diff) <= -8,
           $sformatf("hold at -4000 ppm with ssc_en, diff %0d, returns %0d",
                     $signed(diff), returns - earlier));

    write_reg(CTRL, 16'h0001);
    wait_state(LOCK, 40.0, time_us);
    read_reg(COUNT_DIFF, diff);
    read_reg(FA_RETURNS, returns);
    data_ppm = 0.0;
    report(time_us > 0.0 && returns == earlier + 1 && fa_sel && $signed(diff) <= -5,
           $sformatf("unlock at -4000 ppm without ssc_en after %6.2f us, diff %0d",
                     time_us, $signed(diff)));
    wait_state(READY, 60.0, time_us);
    report(time_us > 0.0, $sformatf("relock at 0 ppm after %6.2f us", time_us));
  endtask

  // Wake with ssc_en: ready only after the pull-in settle and a second checker sync
  task automatic run_ssc_wake();
    real    time_us;
    longint track_cycles;
    write_reg(CTRL, 16'h000B);
    #5000.0;
    write_reg(CTRL, 16'h0009);
    wait_state(READY, 40.0, time_us);
    track_cycles = entered[READY] - entered[TRACK];
    write_reg(CTRL, 16'h0001);
    report(time_us > 0.0 && time_us < 25.0 && track_cycles >= 125 && track_cycles <= 140,
           $sformatf("wake with ssc_en ready %6.2f us, TRACK %0d cycles", time_us, track_cycles));
  endtask

  // Forced band, no search
  task automatic run_forced();
    real time_us;
    power_up();
    band_base   = RX_TARGET / BAND_RATIO ** 5;
    seen_search = 1'b0;
    write_reg(CTRL, 16'h0055);
    wait_state(READY, 150.0, time_us);
    report(time_us > 0.0 && band == 5 && !seen_search,
           $sformatf("forced band 5 ready %6.2f us", time_us));
  endtask

  // Half rate written with enable, the word from a known pattern, then PRBS7 to READY
  task automatic run_half_rate();
    real         time_us;
    logic [15:0] control;
    logic [15:0] status;
    logic [15:0] errors;
    real         enabled_at;
    power_up();
    band_base = RX_TARGET / BAND_RATIO ** 7;
    line_half = 1'b1;
    pattern   = 1'b1;
    write_reg(CTRL, 16'h0201);
    enabled_at = $realtime;
    read_reg(CTRL, control);
    read_reg(STATUS, status);
    report(control == 16'h0201 && half_rate && status[12] && current_state() == START &&
           rate_changed == entered[START],
           $sformatf("half rate with enable, CTRL %h, STATUS[12] %b from START entry",
                     control, status[12]));

    #2500.0 pattern = 1'b0;
    report(pattern_words >= 50 && pattern_wrong == 0 && valid_repeated == 0 &&
           pattern_cycles >= 2 * pattern_words - 1 && pattern_cycles <= 2 * pattern_words + 2,
           $sformatf("half-rate word %0d pattern words in %0d cycles, %0d wrong",
                     pattern_words, pattern_cycles, pattern_wrong));

    wait_state(READY, 150.0, time_us);
    if (time_us > 0.0) time_us = ($realtime - enabled_at) / 1000.0;
    #2000.0;
    read_reg(STATUS, status);
    read_reg(ERRORS, errors);
    report(time_us > 0.0 && band == 7 && status[7] && status[12] && half_rate && errors == 0,
           $sformatf("half rate cold band %2d ready %6.2f us, synced %b, errors %0d",
                     band, time_us, status[7], errors));
  endtask

  // A flipped edge bit at half rate counts nothing
  task automatic run_edge_flip();
    logic [15:0] errors;
    flip_edge = 1'b1;
    #500;
    read_reg(ERRORS, errors);
    report(errors == 0 && ready, $sformatf("half rate edge bit flipped %0d", errors));
  endtask

  // Wake from IDLE, checked for the kept band, no search and clean data
  task automatic checked_wake(input logic [15:0] control, input logic [3:0] kept, input bit ok,
                              input string name);
    real         time_us;
    logic [15:0] errors;
    seen_search = 1'b0;
    write_reg(CTRL, control);
    wait_state(READY, 40.0, time_us);
    #2000.0;
    read_reg(ERRORS, errors);
    report(ok && time_us > 0.0 && time_us < 25.0 && !seen_search && band == kept && errors == 0,
           $sformatf("%s, wake band %2d ready %6.2f us, errors %0d", name, band, time_us, errors));
  endtask

  // A rate written while READY waits for idle, and one written in idle takes effect there
  task automatic run_rate_change();
    logic [3:0]  kept;
    logic [15:0] control;
    logic [15:0] status;
    logic [15:0] errors;
    bit          ok;
    kept = band;
    write_reg(CTRL, 16'h0001);
    read_reg(CTRL, control);
    #5000.0;
    read_reg(STATUS, status);
    read_reg(ERRORS, errors);
    report(control == 16'h0001 && half_rate && status[12] && current_state() == READY &&
           errors == 0,
           $sformatf("full rate written in READY, after 5 us half_rate %b STATUS[12] %b",
                     half_rate, status[12]));

    write_reg(CTRL, 16'h0003);
    repeat (3) @(negedge ref_clk);
    read_reg(STATUS, status);
    ok = current_state() == IDLE && !half_rate && !status[12] &&
         rate_changed == entered[IDLE] + 1;
    line_half = 1'b0;
    #5000.0;
    checked_wake(16'h0001, kept, ok, "full rate taken at idle");

    write_reg(CTRL, 16'h0003);
    #5000.0;
    write_reg(CTRL, 16'h0203);
    repeat (2) @(negedge ref_clk);
    read_reg(STATUS, status);
    ok = current_state() == IDLE && half_rate && status[12];
    line_half = 1'b1;
    checked_wake(16'h0201, kept, ok, "half rate set in idle");

    report(rate_changes == 3 && rate_misplaced == 0,
           $sformatf("half_rate changed %0d times, %0d outside OFF, IDLE and FAIL or reset",
                     rate_changes, rate_misplaced));
  endtask

  // =========================================================================
  // Sequence
  // =========================================================================

  initial begin
    real near_top;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #200;
    report(!vco_en && div_rst && vc_hold && fa_sel && !ready && !cal_fail && band == 0 &&
           current_state() == OFF, "power-up outputs");

    // Band placement
    run_cold("centre",       RX_TARGET / BAND_RATIO ** 7,           7);
    run_cold("0.2% above",   RX_TARGET / 1.002 / BAND_RATIO ** 8,   8);
    run_cold("0.2% below",   RX_TARGET * 1.002 / BAND_RATIO ** 9,   9);
    run_cold("3% above",     RX_TARGET / 1.03 / BAND_RATIO ** 4,    4);
    run_cold("3% below",     RX_TARGET * 1.03 / BAND_RATIO ** 4,    4);
    run_cold("bottom",       RX_TARGET * 1.002,                     0);
    run_cold("top",          RX_TARGET / 1.002 / BAND_RATIO ** 15, 15);

    // Training, then every exit from READY
    run_cold("wake",         RX_TARGET / BAND_RATIO ** 7,           7);
    for (int phase = 0; phase < 8; phase++) run_wake(phase);
    run_corrupt_wake();
    run_errors("errors", 16'h0001);
    run_hold_ppm();
    run_unlock();
    run_ssc_hold();
    run_ssc_wake();
    run_forced();

    // Half rate
    run_half_rate();
    run_errors("half rate errors", 16'h0201);
    run_edge_flip();
    run_rate_change();

    // Failures
    power_up();
    band_base = RX_TARGET / 1.08 / BAND_RATIO ** 15;
    write_reg(CTRL, 16'h0001);
    run_fail("too slow", 20.0);

    power_up();
    vco_dead = 1'b1;
    write_reg(CTRL, 16'h0001);
    run_fail("dead vco", 20.0);

    power_up();
    band_base = RX_TARGET / BAND_RATIO ** 7;
    pll_stuck = 1'b1;
    write_reg(CTRL, 16'h0001);
    run_fail("stuck pll", 250.0);

    $display("okapi_logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "okapi_logic: %0d cases failed", failed);
    $finish;
  end

  // Watchdog
  initial begin
    #5ms;
    $display("okapi_logic: %0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "okapi_logic: watchdog expired");
  end

endmodule
