Jitter tolerance on the bit-by-bit model: model/jtol.py
=======================================================

1. Measurement
--------------

model/jtol.py measures the jitter tolerance of the locked CDR on the bit-by-bit model of
doc/notes/model.rst. The data is PRBS7 at 2 Gb/s with no frequency offset (seeds 0x5A on the
victim and 0x13 on the aggressor), and its edges move by a sinusoid of the given frequency and
peak-to-peak amplitude (``DataSource`` with ``sj_hz`` and ``sj_uipp``).

The CDR runs in its mission state, as the logic holds it once ready is high. The band is the one
at which the VCO bench places 500 MHz, fa_sel and vc_hold are low, and the phase loop alone
tracks the data through the proportional votes and the bang-bang pump on C1. The ring starts
where the PLL leaves it, with the data placed so that the data slicers sample at the eye centre,
and C1 is preset so that the ring's mean under random votes is 500 MHz, as for the lane's start.
The logic itself is left out, because in READY it changes nothing in the lane. It leaves READY
only when a lock window ends with the rx_clk count five or more off the reference count, and
sinusoidal jitter moves the ring by at most its own amplitude, one count for each 16 UI. The
count can therefore reach five only beyond 64 UIpp, above the search's upper bound. At the
three corners the band of the parameters is also the band that the logic's cold lock found in
the sign-off run of accc6fc (7, 13 and 3).

A trial runs 2048 rx_clk cycles (32,768 bits) to settle and then checks 16,384 cycles
(262,144 bits). Every recovered bit is checked as the logic's PRBS7 checker does,
b[n] = b[n−7] ⊕ b[n−6], so a single wrong bit counts three times and a slipped bit is caught
too. A word of sixteen zeros, which PRBS7 never holds, counts as sixteen errors. A trial passes
with no error in the checked bits, and a failing trial stops at its first error.

The tolerance at one frequency is the largest amplitude that passed. Both bounds, 0.05 and
51.2 UIpp, are tried first, then ten geometric bisection steps, so a search takes at most twelve
trials and ends within 0.7 % below the boundary that it found. A lower bound that fails gives a
tolerance of 0, and an upper bound that passes is reported as such.

2. Assumptions
--------------

The jitter and noise that the figures assume are listed below. Each figure that the blocks bench
prints with the tolerance is named in the last column.

=========================== ================================================ ====================
Item                        Assumed                                          Figure
=========================== ================================================ ====================
random jitter               5 ps rms (0.01 UI), white and Gaussian, on       jtol_rj_rms_ps
                            every slicer's sampling instant, seed 1
voltage noise               none, the model has no noise source               jtol_noise_mv_rms
frequency offset            0 ppm
loop latency and steps      as measured by benches/blocks/phase_loop.py at
                            the corner (18.1 UI at tt)
settling, checked bits      32,768 and 262,144 a trial                       jtol_settle_bits,
                                                                             jtol_bits_per_trial
=========================== ================================================ ====================

The 5 ps are an assumption. The architecture asks for the VCO's random jitter from a .noise run,
and no such run exists in the project yet. The same seed is used for every trial, so the random
jitter is the same sequence of draws at every amplitude. Zero errors in 262,144 bits prove no
error rate, and every figure here is a model estimate for that count.

3. Results
----------

3.1 At 10 MHz
~~~~~~~~~~~~~

The blocks bench (benches/okapi_bench.py) measures the tolerance at 10 MHz on the corner's
parameters right after the logic's cases, and prints jtol_10mhz_uipp for the stretch row
jtol_10mhz (at least 0.3 UIpp), together with the figures of Section 2 and the trial count.
It was run by hand at tt only, by ``make blocks CORNER=tt`` on commit 57bee38 with this
measurement added, with the VCO extracted. That run saved the same model parameters as the
sign-off run of accc6fc at tt, and ``signoff sim`` judged jtol_10mhz met at tt (it exits 1 there
for the AMI rows, which no bench prints yet). The run is listed below, followed by hand runs of
``jtol.bench_figures`` on the saved parameters of the sign-off run of accc6fc (blocks bench, VCO
extracted) at each corner.

=============================================== ========= ========= ========= ==========
Tolerance at 10 MHz (UIpp, model)               tt        ss_hot    ff_cold   Row
=============================================== ========= ========= ========= ==========
blocks bench, hand run                          0.503                         at least 0.3
saved parameters of accc6fc                     0.503     0.596     0.510     at least 0.3
=============================================== ========= ========= ========= ==========

At tt the same search on the saved parameters gave 0.527 UIpp with no random jitter and
0.476 UIpp with 10 ps rms. The architecture's target is 0.4 UIpp.

Pass and fail are not strictly monotonic in the amplitude near the boundary, because the random
jitter draws and the sample times against the sinusoid shift with it. A first version of the
search, between 0.05 and 3.2 UIpp in eight steps, gave 0.502, 0.591 and 0.494 UIpp at tt, ss_hot
and ff_cold, so a figure carries about 3 % from the points that the search happens to try.

3.2 Sweep at tt
~~~~~~~~~~~~~~~

``make jtol`` runs benches/jtol_sweep.py, which repeats the search at nine frequencies from
100 kHz to 50 MHz on a saved model_params.json of tt and writes doc/jtol_tt.csv and
doc/jtol_tt.png. JTOL_PARAMS names the file, by default the one that ``make blocks CORNER=tt``
saves, and JTOL_SOURCE names the run that saved it in the table and the plot. The figures below
come from ``make jtol`` on the saved tt parameters of the sign-off run of accc6fc. Two runs of the
same sweep took 133 and 153 CPU s on the shared machine.

=============== ================= ===================
SJ frequency    Tolerance (UIpp)  First failure (UIpp)
=============== ================= ===================
100 kHz         51.2 or more
200 kHz         51.2 or more
500 kHz         19.06             19.19
1 MHz           5.302             5.338
2 MHz           1.771             1.783
5 MHz           0.608             0.612
10 MHz          0.503             0.506
20 MHz          0.545             0.549
50 MHz          0.588             0.592
=============== ================= ===================

From 500 kHz to 2 MHz the tolerance falls by a factor of 3.0 to 3.6 for each doubling of
frequency, and from 5 MHz up it stays between 0.50 and 0.61 UIpp, lowest at 10 MHz. The
specification and the architecture give no mask, so the plot marks only the stretch row and the
architecture's target at 10 MHz.

A ring without votes does better at high frequency. With the vote steps, the random-vote offset
and the vote pump set to zero in the same saved parameters, the ring holds 500 MHz at the eye
centre and tolerated 0.858 UIpp at 10 MHz and 0.847 UIpp at 50 MHz, against a model eye width of
0.909 UI. The live phase loop therefore costs 0.26 to 0.36 UIpp above 5 MHz. Its dither and its
18 UI of latency are the likely causes, which these runs do not separate.

4. CPU time
-----------

A search costs 20 to 22 CPU s a corner on the saved parameters (hand runs, machine shared with a
CI run), about 6,000 to 7,500 rx_clk cycles a CPU second. The blocks bench prints it as
cpu_jtol_s, and its hand run at tt gave 20.2 s of the bench's 2068 CPU s.

5. Tests
--------

tests/test_jtol.py holds the known answers below, on synthetic tt-like parameters
(tests/test_model_support.py).

=========================================== ==================================================
Case                                        Expected
=========================================== ==================================================
clean PRBS7, one wrong bit, stuck words     0, 3, and 16 errors for each stuck-low word
threshold at 0.37 and at 3.7                tolerance within 0.7 % below, first failure above
both bounds fail, both bounds pass          0 with 0.05 failed, 51.2 with none failed
no jitter, ideal front end                  0 errors
3 UIpp at 50 MHz                            more than 100 errors
3 UIpp at 1 MHz                             0 errors with the loop, errors with a free ring
free ring at 47 MHz, no random jitter       tolerance equal to the eye width within 3 %
100 ps rms random jitter                    errors without sinusoidal jitter, tolerance 0
missing, truncated or wrong-corner file     the sweep exits 1 and writes nothing
=========================================== ==================================================
