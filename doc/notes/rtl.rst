Training logic RTL
==================

1. Design
---------

``okapi_logic`` trains the CDR and watches it once it runs. It switches the bias and VCO on,
releases the dividers, searches the VCO band, closes the PLL, hands over to the bang-bang phase
loop when the frequency lock detector sees lock, and raises ready once a PRBS7 checker has seen
clean data. It also keeps the band through idle, so that a wake skips the search.

The logic is synthesisable SystemVerilog with two clock domains. The ref_clk domain (125 MHz)
holds the registers, the sequencer, the band search and the judging half of the lock detector.
The rx_clk domain (VCO divided by four, 125 MHz at lock) captures the 16-bit data word and holds
the checker and the VCO cycle counters. rx_clk stops whenever the VCO is off or div_rst is high,
so every output comes from a ref_clk register that rst_n resets.

Every module is in its own file under ``rtl/``. The compile order is kept in
``tests/rtl/rtl_files.txt``, which the benches and Yosys read.

==================== ==================== ===================================================
File                 Module               Function
==================== ==================== ===================================================
reset_sync.sv        reset_sync           rx_clk reset, asserted at once, released on rx_clk
count_crossing.sv    count_crossing       rx_clk cycle count carried to ref_clk in Gray code
lock_detect.sv       lock_detect          frequency lock detector with hysteresis
band_search.sv       band_search          five-step band search and the band register
word_capture.sv      word_capture         16-bit word and valid flag from the demux bus
prbs_checker.sv      prbs_checker         self-synchronising PRBS7 checker
checker_crossing.sv  checker_crossing     checker commands and status across the clocks
register_block.sv    register_block       control and status registers
sequencer.sv         sequencer            wake-up and training sequence with its time-outs
okapi_logic.sv       okapi_logic          top level
==================== ==================== ===================================================

2. Ports
--------

The top level has the ports below. Every output except reg_rdata is a ref_clk register or the
inverse of one. reg_rdata is a multiplexer of ref_clk registers.

=========== ====== ====== ==================================================================
Port        Dir    Width  Function
=========== ====== ====== ==================================================================
ref_clk     in     1      125 MHz reference
rst_n       in     1      power-up reset, active low, asserted asynchronously
rx_clk      in     1      VCO divided by four, stopped while the VCO is off or div_rst is high
rx_data     in     8      demux output, bit 0 the earliest of each half word
reg_write   in     1      register write, taken on the rising edge of ref_clk
reg_addr    in     4      register address, for writes and for the combinational read
reg_wdata   in     16     write data
reg_rdata   out    16     read data of reg_addr
vco_en      out    1      enable of the bias and the VCO
div_rst     out    1      divider reset, high holds div4 and the rx_clk domain
band        out    4      VCO band b3..b0
fa_sel      out    1      high selects the pfd (PLL), low selects the bbpd (phase loop)
vc_hold     out    1      high pins vctrl to vc_mid
ready       out    1      trained, data checked
cal_fail    out    1      training failed, held until enable is cleared
half_rate   out    1      active rate, high for 1 Gb/s, to the rate input of the bbpd
=========== ====== ====== ==================================================================

The demux changes rx_data 2 ns from every rx_clk edge. The byte taken on a falling edge is
word[7:0] and the byte taken on the following rising edge is word[15:8], so word[n] is earlier
than word[n+1]. Section 4.5 gives the word at half rate.

3. Registers
------------

The registers are 16 bits wide and are listed below. Writes to read-only addresses are ignored,
and addresses 6 to 15 read zero.

===== ============ ====== ==================================================================
Addr  Name         Access Fields
===== ============ ====== ==================================================================
0     CTRL         rw     [0] enable, [1] idle, [2] force_band, [3] ssc_en, [7:4] forced band,
                          [8] clear_errors (write 1, reads 1 for one cycle, then 0),
                          [9] half_rate (requested rate, 1 for 1 Gb/s)
1     STATUS       ro     [3:0] state, [4] ready, [5] cal_fail, [6] locked (= !fa_sel),
                          [7] checker synced, [11:8] band, [12] active rate (= half_rate)
2     COUNT_DIFF   ro     rx_clk count of the last lock window minus 2048, sign-extended
3     ERRORS       ro     checker bit errors since the last fresh sync or clear, saturating
4     FA_RETURNS   ro     returns from lock to acquisition since enable or wake, saturating
5     SEARCH_COUNT ro     rx_clk count of the last search step
===== ============ ====== ==================================================================

4. Sequence
-----------

4.1 States
~~~~~~~~~~

The sequencer has the states below. The outputs are registered from the next state, so they
change on the same ref_clk edge as STATUS.state. fa_sel comes from the lock detector, which runs
only in LOCK, TRACK and READY and is held in acquisition elsewhere.

==== ====== ====== ======= ======= ======= ===============================================
Code State  vco_en div_rst vc_hold fa_sel  Left on
==== ====== ====== ======= ======= ======= ===============================================
0    OFF    0      1       1       1       enable set
1    START  1      1, 0    1       1       time-out (250 cycles cold, 125 at wake)
2    SEARCH 1      0       1       1       search done, or cal_fail
3    PLL    1      0       0       1       time-out (625 cycles cold, 375 at wake)
4    LOCK   1      0       0       1       lock, or four windows without lock
5    TRACK  1      0       0       0       fresh checker sync, unlock, or 4096 cycles
6    READY  1      0       0       0       unlock (abs(diff) >= 5, or >= 10 with ssc_en)
7    IDLE   0      1       1       1       idle cleared (wake)
8    FAIL   0      1       1       1       enable cleared
==== ====== ====== ======= ======= ======= ===============================================

Clearing enable leads to OFF from any state, forgets the band and clears cal_fail. Setting idle
leads to IDLE from any state from START to READY. OFF and FAIL ignore idle.

4.2 Cold start
~~~~~~~~~~~~~~

A rising CTRL.enable starts the cold sequence. START gives the bias and the VCO 125 cycles with
the dividers held, then releases div_rst and waits 125 cycles more. SEARCH finds the band
(Section 5), and cal_fail is raised there when the chosen band's count is more than 13 (5 %)
from 256. PLL opens vc_hold and leaves the pfd in charge for 625 cycles (5 µs). At its end the
sequencer starts a lock window (lock_detect's start), so no window straddles PLL settling.

LOCK runs windows of 2048 cycles back to back. A window with abs(COUNT_DIFF) <= 1 declares lock,
drops fa_sel and leads to TRACK, where the checker is restarted. READY follows as soon as the
checker reports a sync made after that restart, so stale data from before lock can't raise
ready. The windows keep running through TRACK and READY. A window with abs(COUNT_DIFF) >= 5
(10 with ssc_en, Section 6) raises fa_sel, counts one FA_RETURNS and leads back to LOCK with the
windows still running.

With ssc_en set, TRACK restarts the checker a second time 125 cycles (1 µs) after its entry,
and READY waits for a sync made after that second restart. Spread data can run up to 5300 ppm
below the reference at the handover, and the phase loop may slip a UI while it pulls in, which
is over within 200 ns. A sync made during that pull-in could otherwise raise ready just before
the slip (doc/notes/ssc.rst). Ready therefore comes about 1 µs later in this mode.

The state times from a cold start are given below, in ref_clk cycles of 8 ns.

=================== ============ ======================================================
Step                Cycles       Note
=================== ============ ======================================================
START               250          div_rst falls after 125
SEARCH              1441         five steps of 32 + 256, one cycle to hand over
PLL                 625
LOCK                2048         one window when the PLL has settled
TRACK               13 to 17     restart handshake and 64 clean bits
total               about 4380   35.0 µs in the bench of Section 10
=================== ============ ======================================================

4.3 Idle and wake
~~~~~~~~~~~~~~~~~

Setting CTRL.idle stops the VCO, raises div_rst, resets the rx_clk domain and keeps the band.
Clearing it starts a wake. START lasts 125 cycles with div_rst high throughout, so div_rst
falls 125 cycles after vco_en rises, as at a cold start. PLL then lasts 375 cycles (3 µs) with
the kept band, and LOCK, TRACK and READY follow as above. Because the window starts at the end
of PLL, the wake time does not depend on where the idle exit falls in the reference window.

A wake is run as a cold start when no band has been found since enable, which happens when idle
was set before the first search ended. With force_band set, CTRL[7:4] is loaded as the band at
every start and the search is skipped.

4.4 Time-outs
~~~~~~~~~~~~~

Four LOCK windows without lock, or 4096 cycles in TRACK without a fresh sync, count as a failed
lock. The first one starts a new search (or, with force_band, a new PLL phase) with the cold
times. A second one before READY is reached leads to FAIL. Reaching READY clears the count, so a
lane that loses lock later gets a new search again. Every state thus ends by lock, time-out or
command. FAIL switches the VCO off and keeps the band and SEARCH_COUNT for reading.

4.5 Half rate
~~~~~~~~~~~~~

CTRL.half_rate (CTRL[9]) requests 1 Gb/s NRZ, with the ring still at 500 MHz on the same band.
CTRL[9] reads back the request. The active rate is a ref_clk register in the sequencer, which
drives the half_rate output to the bbpd and reads back in STATUS[12]. It takes the request only
in OFF, IDLE and FAIL. A write made together with enable, or while in IDLE, therefore takes
effect on the next ref_clk edge, and a write made from START to READY waits for the next IDLE, so
the rate never changes under a running phase loop. A rate change is an idle and a wake, and
keeps the band. The band search, the PLL, the lock detector and the state times are the same at
both rates.

rx_data still carries d0 to d3 of two ring cycles in each byte, bit 0 the earliest. At half rate
the slicers of d1 and d3 sample edges, so only bits 0, 2, 4 and 6 of each byte are data.
word_capture takes those eight bits of every rx_clk cycle in time order, four from the byte of
the falling edge and then four from the byte of the rising edge, and fills the word over two
cycles as listed below.

=========== ========================================================================
Word bits   Source at half rate, earliest first
=========== ========================================================================
word[3:0]   bits 0, 2, 4 and 6 of the first cycle's falling-edge byte
word[7:4]   bits 0, 2, 4 and 6 of the first cycle's rising-edge byte
word[11:8]  bits 0, 2, 4 and 6 of the second cycle's falling-edge byte
word[15:12] bits 0, 2, 4 and 6 of the second cycle's rising-edge byte
=========== ========================================================================

The word moves on by eight bits every cycle, and its valid flag is high in every second cycle,
when it holds two new bytes. The pairing starts at the release of the rx_clk reset, so the first
valid word follows the second rising edge after it. At full rate valid is high whenever the rate
is low, with no register in between, and the word is the one of Section 2. The checker advances
only on valid words (Section 7), so it needs eight rx_clk cycles instead of four to see 64 clean
bits, and the edge samples never reach it.

5. Band search
--------------

vc_hold pins vctrl to vc_mid during the search. Each step sets a trial band, waits 32 cycles and
counts rx_clk over the next 256 cycles, so the target is 256 counts. Steps 1 to 4 are a
successive approximation from b3 down that keeps the trial bit when the count is 256 or less.
This leaves k, the highest band whose count does not exceed 256.

The fifth step keeps whichever of k and k+1 lies nearer 256. It measures band k+1, and takes the
count of k from the last kept trial. When no bit was kept, band 1 was the fourth trial and its
count is already known, so the fifth step measures band 0 instead. When k is 15 there is no
fifth step and the search ends after four. A tie keeps k.

A search with the target 0.2 % above band k at vc_mid reads 255 or 256 for band k and about 272
for band k+1, so band k is kept. With the target 0.2 % below band k+1, band k+1 reads 256 or
257 depending on phase, and the fifth step takes k+1 in both cases.

The count comes from a free-running 12-bit Gray counter in the rx_clk domain (count_crossing).
Each step stores the synchronised count at its start and subtracts it at its end, so both ends
see the same synchroniser latency.

6. Lock detector
----------------

``lock_detect`` compares rx_clk with ref_clk over a window of 2048 reference cycles, so one
count is 488 ppm. In acquisition, lock is declared when the window count is within one count of
2048. While locked, the detector returns to acquisition only when the count is five counts or
more away. Data at +1000 ppm reads about two counts, which the hysteresis holds.

The two limits follow the hysteresis lock detector of Y. S. Tan, K. S. Yeo, C. C. Boon and
M. A. Do, "Design of a hysteresis frequency lock detector for dual-loops clock and data recovery
circuit", IEEE International Conference of Electron Devices and Solid-State Circuits, 2011,
Sections II and III. That design races two counters against each other. Here a fixed reference
window is judged by one signed difference, which keeps both limits in a single comparison.

The rx_clk domain holds a free-running 14-bit counter and a registered Gray copy of it, which
crosses through a two-flop synchroniser and is converted back to binary. A window starts by
storing the synchronised count as its base and ends by subtracting that base and 2048. The end
of one window is the base of the next, so back-to-back windows lose no count. start abandons the
current window without a window_done pulse, and enable low returns the detector to acquisition.
A window that spans an rx_clk domain reset is miscounted, so the sequencer keeps the detector
disabled from idle entry until well after the domain has left reset.

The parameters below set the window and the limits.

================= ===== ==========================================================
Parameter         Value Meaning
================= ===== ==========================================================
WINDOW            2048  window length in ref_clk cycles
LOCK_COUNTS       1     lock is declared at a difference magnitude of this or less
UNLOCK_COUNTS     5     lock is lost at a difference magnitude of this or more
SSC_UNLOCK_COUNTS 10    lock is lost at a difference magnitude of this or more,
                        with ssc_en set
COUNT_BITS        14    rx_clk counter width, which wraps above 8 × ref_clk
================= ===== ==========================================================

A window reads the floor or the ceiling of the true count, depending on the phase of the two
clocks. An offset between one and two counts can therefore lock on some windows and not on
others.

With ssc_en set, the exit is raised to ten counts and the entry stays at one count, because
acquisition locks the ring to ref_clk, not to the data. Data spread down from 0 to −5000 ppm at
33 kHz falls 330 ppm/µs, so the worst window of 16.4 µs is the one centred on the trough, which
averages −3650 ppm. With the transmitter 300 ppm slow as well that is −3950 ppm, or 8.1 counts,
which a window reads as 9 at most. Ten counts leaves one count (488 ppm) of margin, and lies
4900 ppm from the reference.

7. PRBS7 checker
----------------

The checker predicts every bit of the word from the seven bits before it, b[n] = b[n-7] xor
b[n-6] (x^7 + x^6 + 1, as okapi/prbs.py), and needs no seed. It is synced after 64 consecutive
correct predictions, judged at word boundaries, and from then on adds every mispredicted bit to
a saturating 16-bit count. One wrong line bit is mispredicted three times (at its own place and
6 and 7 bits later), so it counts three. An all-zero word obeys the recurrence, but PRBS7 never
holds more than six zeros in a row, so a zero word never counts towards sync. A bus stuck low
therefore cannot raise ready.

Only a valid word (Section 4.5) advances the history, the run, the sync and the count, and an
invalid cycle adds no mispredictions. At full rate every word is valid.

A restart clears the sync, the run and the count. A clear clears the count alone. Both act on
any cycle, valid or not. Once synced,
the checker stays synced until the next restart or rx_clk domain reset. A word's mispredictions
are registered first and added to the count one rx_clk cycle later, because the count and the
sum together overran the 5 ns rx_clk period at the slow corner (Section 11).

8. Clock domain crossings
-------------------------

Every signal that crosses between the domains is listed below. No other path crosses.

======================== ============ ===================================================
Signal                   Direction    Method
======================== ============ ===================================================
lock window count        rx to ref    14-bit Gray count, two-flop synchroniser
search count             rx to ref    12-bit Gray count, two-flop synchroniser
checker request          ref to rx    toggle, two-flop synchroniser
checker command          ref to rx    bundled with the request toggle, held while in flight
checker answer           rx to ref    toggle, two-flop synchroniser
checker errors, synced   rx to ref    bundled with the answer toggle, held until the next
div_rst, rst_n           ref to rx    asynchronous clear, release synchronised on rx_clk
half_rate                ref to rx    none, static whenever the rx_clk domain runs
======================== ============ ===================================================

The checker status crosses as a handshake, because an error count can rise by up to 16 in one
word and a Gray code can't carry that. The ref_clk side keeps one request in flight. Each
request carries a command (snapshot, clear or restart), and the rx_clk side answers with the
checker's synced flag and count as they stand after the command. The ref_clk side copies the
answer into STATUS[7] and ERRORS. A round trip takes about six ref_clk cycles at lock. A
restart or clear zeroes the copy at once and drops every answer that was taken before it, so
ERRORS and the synced flag never show a stale value afterwards. While div_rst is high the
request toggle is held low, and ERRORS keeps its last value.

half_rate enters word_capture and, through the valid flag, the checker without a synchroniser.
It changes only on a ref_clk edge that ends a cycle in OFF, IDLE or FAIL. div_rst is already high
in that cycle, from the edge that entered the state, and stays high after it, since those states
lead only to each other or to START, where div_rst is high for the first 125 cycles. The rx_clk
domain is therefore held in reset with rx_clk stopped at every rate change, and the rate is
settled long before the domain leaves reset. The bench of Section 10.2 checks this at every
change.

9. Reset
--------

rst_n clears every ref_clk register asynchronously. The rx_clk domain is cleared
asynchronously whenever rst_n is low or div_rst is high, which covers power-up, START until the
dividers are released, IDLE, OFF and FAIL. The release passes through a two-flop synchroniser on
rx_clk. This is needed because rx_clk does not toggle while the domain is held, so a synchronous
reset would never act and the Gray counts would start as X. lock_detect keeps its own copy of
the same synchroniser.

After reset every output is known. The outputs are vco_en 0, div_rst 1, band 0, fa_sel 1,
vc_hold 1, ready 0, cal_fail 0 and half_rate 0, and every register reads zero. An output never
depends on an rx_clk register except through a synchroniser or the checker handshake, so a
stopped rx_clk leaves no output unknown.

10. Implementation and verification
-----------------------------------

10.1 Synthesis
~~~~~~~~~~~~~~

Yosys ``synth -top okapi_logic`` after ``read_slang`` gives the figures below (generic cells,
no latch). The per-module rows are each synthesised on their own, so they add to slightly more
than the whole. They were taken before lock_detect came to instantiate count_crossing for its
VCO counter and count_crossing to convert Gray to binary by reduction XORs, which brought the
lines of tests/rtl/run.sh below to 371 and 1885 cells, and before the half-rate mode, which
brought okapi_logic to 1917 cells with 405 flops.

================ ======= =======
Module           Cells   Flops
================ ======= =======
reset_sync       2       2
count_crossing   112     59
lock_detect      351     114
band_search      488     72
word_capture     24      24
prbs_checker     248     27
checker_crossing 111     45
register_block   243     24
sequencer        283     30
okapi_logic      1828    395
================ ======= =======

The Gray count paths into gray_meta (14 bits in lock_detect, 12 in count_crossing) need a
maximum delay below the shortest rx_clk period (5 ns at the top of the VCO range) and no hold
check, so that at most one bit changes when ref_clk samples. The checker command and answer
paths need a maximum delay of one period of the receiving clock, because they are sampled only
after their toggle has passed two flops. The reset inputs reach the rx_clk domain only through
asynchronous clears. half_rate needs no more than the common bound of the crossings, because it
is static whenever rx_clk runs (Section 8).

10.2 Benches
~~~~~~~~~~~~

``tests/rtl/run.sh`` runs two self-checking Icarus Verilog benches (``-g2012``), the reset
test and the Yosys check of lock_detect and okapi_logic. It fails on a missing tool, a compile
error, an unknown value, a failed case, an unknown output bit or an inferred latch. Build
products go to ``build/rtl/``. The last hand run printed the lines below and took about 20 s.

.. code-block:: text

   yosys: synth -top lock_detect, 371 cells (114 flops), no latch
   yosys: synth -top okapi_logic, 1917 cells (405 flops), no latch
   reset_x_bits = 0
   lock_detect: 39 passed, 0 failed
   okapi_logic: 43 passed, 0 failed

``tests/rtl/tb_lock_detect.sv`` tests the detector alone. It sets the rx_clk period to
8 ns × 2048 / (2048 + d), with every edge placed halfway between the points where it could meet
a ref_clk edge, so count_diff must equal d. It checks the reset with rx_clk stopped, one window
from acquisition for d in 0, ±1, ±2, ±4, ±5 and ±6, two back-to-back locked windows at the same
offsets, and a wake after an rx_clk domain reset. With ssc_en set it checks acquisition at 0, ±1
and ±2 and locked windows at ±2, ±5, ±9, ±10 and ±11, where lock must hold up to nine counts.

``tests/rtl/tb_okapi_logic.sv`` closes the whole logic around a behavioural stand-in for the
analog side. Its bands are geometric, 6.5 % apart, with ±10 % of fine range. vctrl is pinned
under vc_hold, moves 1.6 % of the way to the target each cycle under the PLL, and follows the
data exactly in the phase loop. The data is PRBS7, synchronous with rx_clk. At half rate the
stand-in puts eight data bits of every rx_clk cycle on the even bits of the bus and the inverse
of each on the odd bit after it, so a word built from an edge bit is caught. For the word check
a counting byte (step 0x35) replaces PRBS7, and the bench compares every valid word with the
last two bytes sent. It also checks at every change of half_rate that the state before it was
OFF, IDLE or FAIL, that div_rst was high on both sides of it and that the rx_clk domain was in
reset. The figures below come from that bench, not from the model or the schematic.

=================================== ========================================================
Case                                Result of the last run
=================================== ========================================================
band placement, 7 targets           target at a band centre, 0.2 % above band 8, 0.2 %
                                    below band 9, 3 % either side of band 4, at band 0 and
                                    at band 15, each chose the expected band
cold start                          state times as in Section 4.2, ready at 35.0 µs
wake at 8 phases of the window      ready at 20.51 µs at every phase, no search, band kept
corrupted data for 2 µs in TRACK    ready 0.12 µs after the data became clean
one flipped bit in READY            ERRORS = 3, zero after clear_errors
+1000 ppm in READY                  COUNT_DIFF = 2, lock held, FA_RETURNS = 0
+3000 ppm in READY                  unlock at COUNT_DIFF = 7, FA_RETURNS = 1, ready again
−4000 ppm in READY with ssc_en      COUNT_DIFF = −8, lock held, FA_RETURNS unchanged
the same after ssc_en is cleared    unlock at COUNT_DIFF = −8 after 11.7 µs, ready again
wake with ssc_en                    ready at 21.52 µs, 139 cycles in TRACK
forced band                         band 5, no search
every band too slow, dead VCO       cal_fail at 11.23 µs, cleared by enable low
PLL stuck at a rail                 cal_fail at 166 µs after two searches
half rate written with enable       taken on the edge that enters START, CTRL reads 0x0201,
                                    STATUS[12] = 1
half-rate word, counting bytes      73 valid words in 146 rx_clk cycles, none wrong, valid
                                    in every second cycle
half-rate cold start                band 7, ready at 35.10 µs, checker synced, ERRORS = 0
one flipped data bit at half rate   ERRORS = 3, zero after clear_errors
one flipped edge bit at half rate   ERRORS = 0
full rate written in READY          half_rate and STATUS[12] still 1 after 5 µs, no error
idle, then wake at full rate        rate taken in IDLE, ready at 20.51 µs, no search, band
                                    kept, ERRORS = 0
half rate written in IDLE, wake     ready at 20.56 µs, no search, band kept, ERRORS = 0
rate changes                        three, each in OFF or IDLE with the rx_clk domain in reset
=================================== ========================================================

The full-rate cases were also run once in a copy of the bench, not kept, that held the logic
of commit e01166b (before the half-rate mode) beside the new logic on the same inputs. From
the first assertion of rst_n on, every output (reg_rdata at the address the bench selected),
the word and the checker state matched at every 0.1 ns. The half-rate cases failed on patched
copies of the RTL that took the odd bits, swapped the two bytes, held valid high, let the
checker's history, run or count move on invalid cycles, let the rate follow CTRL[9] in every
state, or put the request in STATUS[12].

``tests/rtl/tb_reset.sv`` (called by ``tests/rtl/reset.sh``) holds rst_n low for 100 ns with
ref_clk running and rx_clk stopped, then releases it and keeps rx_clk stopped for 1 µs. Every
1 ns it counts the output bits that are x or z, with reg_rdata read at all 16 addresses, and
ends with the line ``reset_x_bits = N``. The last run gave ``reset_x_bits = 0`` over 1100
samples. A copy of the design without the reset of FA_RETURNS gave 17600, one for each of its
16 bits at every sample, and a copy without the reset of the rate register gave 214.

10.3 Planted fault
~~~~~~~~~~~~~~~~~~

``tests/faults/logic_search_floor.patch`` reverses the comparison of the fifth search step.
The search then keeps the floor band k where k+1 is nearer, and takes k+1 where k is nearer.
With the target 0.2 % from a band, the band it takes is about one spacing (6.5 % in the bench)
from the target, so its count is 16 to 17 from 256 and cal_fail is raised. In a patched copy,
``tb_okapi_logic`` failed every band placement case except band 15, where there is no fifth
step. A fault that dropped the fifth step instead would escape a target 0.2 % above a band,
because the floor band is then the right one.

The cocotb case band_target of the logic bench also failed on the patched copy, in a hand run of
``python3 benches/logic.py --params FILE --cases band_target`` on the model with the synthetic
parameters of ``tests/test_model_support.py`` (bands 5.5 % apart). Five of its six searches
raised cal_fail, and the sixth ended on a band with 500 MHz at position 0.299, below 0.3. The
unpatched design passed the same case and the cold_lock, wake, drift_wake, corrupt_wake,
cal_fail and reset cases (ppm_jitter shortened to 100 µs) on those parameters.

11. Problems found and fixed
----------------------------

**Unknown check flagged clean outputs.** The first run of the lock detector bench reported 22 of
23 cases failed, although every count and lock state printed was correct. Icarus 13
``$isunknown`` returns true for some concatenations of single-bit nets that hold only 0 and 1.
The detector bench tests the reduction XOR of the outputs against x instead, and the reset test
checks every bit against 0 and 1 one by one.

**Misspelt net was accepted.** A deliberately misspelt signal compiled without an error, because
Verilog declares an undeclared net on its first use. Every file now sets ``default_nettype
none``, so such a name is a compile error.

**Icarus rejected set membership.** The first compile of the sequencer stopped at
``sorry: "inside" expressions not supported yet``. The state sets are now written as explicit
comparisons in a function, which Yosys reads as well.

**Instance named checker.** The checker instance was first called ``checker``, which is a
SystemVerilog keyword, and Icarus gave a syntax error at the instantiation. It is now ``prbs``.

**Sign extension warned in a read multiplexer.** Sign-extending COUNT_DIFF by a bit select inside
the ``always_comb`` read multiplexer made Icarus warn that the process would be sensitive to
the whole vector. The extension is now a continuous assignment to a signed 16-bit net.

**Forced band lost at enable.** On reading before the first run, the band register cleared the
band in OFF with priority over the load of the forced band, and the load is issued in the last
OFF cycle. A forced start would have run with band 0. The load now takes priority.

**Band cleared one cycle after OFF.** The bench first expected band 0 one cycle after enable was
cleared, but the band is cleared while the state is OFF, so it follows one cycle later. The
bench now waits two cycles. The design was right.

**Setup slack lost to the added logic.** With ssc_en added, the flow of doc/notes/flow.rst
routed the logic with a worst setup slack of −0.035 ns at the slow corner (hand run of
``python3 flow/run.py``), on rx_clk paths from the word register through the checker's
misprediction count into its error sum, which had held 0.093 ns before. The checker now
registers each word's count and adds it a cycle later (Section 7).
