Lock detector RTL
=================

1. Design
---------

``rtl/lock_detect.sv`` is the frequency lock detector of the dual-loop CDR. It compares rx_clk
(the 500 MHz VCO divided by four) with the 125 MHz ref_clk over a window of 2048 ref_clk cycles,
so one count is 488 ppm. In acquisition (fa_sel high) the PLL drives the VCO, and lock is declared
when the window count is within one count of 2048. fa_sel then drops and the bang-bang phase loop
takes over. While locked, the detector returns to acquisition only when the count is five counts or
more away. Data at +1000 ppm reads about two counts, which the hysteresis holds.

The two limits follow the hysteresis lock detector of Y. S. Tan, K. S. Yeo, C. C. Boon and
M. A. Do, "Design of a hysteresis frequency lock detector for dual-loops clock and data recovery
circuit", IEEE International Conference of Electron Devices and Solid-State Circuits, 2011,
Sections II and III. That design races two counters against each other. Here a fixed reference
window is judged by one signed difference, which keeps both limits in a single comparison.

The rx_clk domain holds a free-running 14-bit counter and a registered Gray copy of it. The Gray
count crosses into the ref_clk domain through a two-flop synchroniser and is converted back to
binary. A window starts by storing the synchronised count as its base, and ends by subtracting
that base and 2048. The rx counter is therefore never reset across the crossing, and both ends of
a window see the same synchroniser latency. The end of one window is the base of the next, so
back-to-back windows lose no count.

2. Ports
--------

The module has the following ports. Every output is a register or the inverse of one.

============== ====== ======= ==========================================================
Port           Dir    Width   Function
============== ====== ======= ==========================================================
ref_clk        in     1       125 MHz reference clock
rst_n          in     1       asynchronous reset of both domains, active low
enable         in     1       low stops the windows and returns to acquisition (ref_clk)
start          in     1       clears the window and starts a new one (ref_clk)
rx_clk         in     1       VCO divided by four, can be stopped
rx_rst_n       in     1       asynchronous reset of the rx_clk domain, active low
fa_sel         out    1       high selects the PLL, low selects the phase loop
locked         out    1       lock declared, always the inverse of fa_sel
window_done    out    1       one ref_clk cycle pulse at the end of every window
count_diff     out    15      signed rx_clk count minus 2048 of the last window
============== ====== ======= ==========================================================

The parameters below set the window and the two limits.

============== ======= ==========================================================
Parameter      Value   Meaning
============== ======= ==========================================================
WINDOW         2048    window length in ref_clk cycles
LOCK_COUNTS    1       lock is declared at a difference magnitude of this or less
UNLOCK_COUNTS  5       lock is lost at a difference magnitude of this or more
COUNT_BITS     14      rx_clk counter width, which wraps above 8 × ref_clk
============== ======= ==========================================================

3. Operation
------------

After enable is raised, the sequencer pulses start when PLL settling ends, so that no window
straddles settling. Windows then run back to back until enable falls. start does not change the
lock state. It can be pulsed again at any time, which abandons the current window without a
window_done pulse. At the end of each window the state changes as follows.

============== =============================== ==============================
State          Window result                   Next state
============== =============================== ==============================
acquisition    abs(count_diff) <= 1            locked, fa_sel low
acquisition    abs(count_diff) >= 2            acquisition
locked         abs(count_diff) <= 4            locked
locked         abs(count_diff) >= 5            acquisition, fa_sel high
============== =============================== ==============================

A window reads the floor or the ceiling of the true count, depending on the phase of the two
clocks. An offset between one and two counts can therefore lock on some windows and not on
others.

4. Reset and idle
-----------------

rst_n resets the ref_clk domain asynchronously. The rx_clk domain is reset asynchronously by
rst_n or rx_rst_n, and released through a two-flop synchroniser on rx_clk. This is needed because
rx_clk does not toggle while the VCO is stopped. After reset fa_sel is high, locked is low and
count_diff is zero. When rx_clk is stopped the domain stays in reset with a zero count until two
rx_clk edges have arrived.

A window that spans an rx_clk domain reset is miscounted, because the Gray count jumps to zero in
one step. enable must be held low from idle entry until the rx_clk domain has left reset.

5. Implementation
-----------------

The 14 paths from rx_gray to gray_meta need a maximum delay below the shortest rx_clk period
(5 ns at the top of the VCO range) and no hold check, so that at most one bit is changing when
ref_clk samples. No other path crosses between the clocks. The reset inputs reach the rx_clk domain
only through asynchronous clears, whose release is synchronised on rx_clk. Yosys ``synth -top lock_detect``
gives 351 cells (114 flops) and no latch.

6. Verification
---------------

``tests/rtl/run.sh`` compiles and runs ``tests/rtl/tb_lock_detect.sv`` with Icarus Verilog
(``-g2012``) and then runs the Yosys check. Build products go to ``build/rtl/``. The script fails
on a missing tool, a compile error, an unknown value, a failed case or an inferred latch.

The bench sets the rx_clk period to 8 ns × 2048 / (2048 + d), so a window counts 2048 + d. Each
rx_clk edge is placed at an absolute time, halfway between the points where it could meet a
ref_clk edge, so count_diff must equal d. The cases are listed below.

=========== ===================================== ===========================================
Case        Stimulus                              Checked
=========== ===================================== ===========================================
reset       rx_clk stopped through reset and      no x or z on any output or on the rx Gray
            for 1 µs after, one window started    count, sampled every 1 ns, fa_sel high
acquire     one window from acquisition for d     count_diff = d, locked for abs(d) <= 1
            in 0, ±1, ±2, ±4, ±5, ±6
locked      lock at d = 0, start, then two        count_diff = d in both, locked for
            back-to-back windows at the same d    abs(d) <= 4, acquisition for abs(d) >= 5
wake        rx_clk stopped and rx_rst_n pulsed    no x or z, zero Gray count, locks on the
            with enable low, then d = 0           first window
=========== ===================================== ===========================================

The last run gave ``lock_detect: 24 passed, 0 failed``. run.sh took about 5 s, of which the
bench is about 4 s for 744 µs of simulated time.

Each check was also shown to fail on a deliberately broken copy of the design. An unlock limit of
6, a missing hysteresis, a synchronous rx_clk reset and a window one cycle short were all caught by
the bench, and a latch added to the design was caught by the Yosys check.

7. Problems found and fixed
---------------------------

**Unknown check flagged clean outputs.** The first bench run reported 22 of 23 cases failed,
although every count and lock state printed was correct. Icarus 13 ``$isunknown`` returns true
for some concatenations of single-bit nets that hold only 0 and 1. The bench now tests the
reduction XOR of the outputs against x, which is x when any bit is x or z.

**Misspelt net was accepted.** A deliberately misspelt signal in the design compiled without an
error, because Verilog declares an undeclared net on its first use and the bench then only failed
on the counts. ``lock_detect.sv`` now sets ``default_nettype none``, so such a name is a compile
error and run.sh stops there.
