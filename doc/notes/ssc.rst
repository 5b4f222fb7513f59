Spread-spectrum tracking mode
=============================

1. Design
---------

In the spread-spectrum mode the data carries a triangular down-spread from 0 to −5000 ppm at
33 kHz, while the reference stays unspread. The mode is selected by CTRL[3] (ssc_en), which is
set with enable or before a wake. Nothing in the analog lane changes. Acquisition still locks the
ring to the reference, the phase loop then follows the data, and the logic changes in two places:
the lock detector's exit and the moment at which the checker's sync may raise ready.

The spread's figures that set both changes are given below.

=================================== ================ ==========================================
Figure                              Value            Note
=================================== ================ ==========================================
period of the spread                30.3 µs
slope of the spread                 330 ppm/µs       5000 ppm in half a period
lock window                         16.4 µs          2048 reference cycles
window average, best and worst      −1350, −3650 ppm windows centred on the top and the trough
the same with the transmitter       −3950 ppm        8.1 counts, read as 9 at most
300 ppm slow
exit with ssc_en                    10 counts        4880 ppm, one count above the worst reading
exit without ssc_en                 5 counts         which the spread exceeds
handover, worst                     −5300 ppm        at the trough, with the transmitter slow
=================================== ================ ==========================================

1.1 Lock detector
~~~~~~~~~~~~~~~~~

In the phase loop the ring follows the data, so each window reads the spread's average over the
window. With ssc_en set, lock is therefore lost only at a difference of ten counts or more
(lock_detect's SSC_UNLOCK_COUNTS). The entry stays at one count, because acquisition locks to the
reference. Without ssc_en the exit stays at five counts, which windows of spread data exceed
(doc/notes/rtl.rst, Section 6).

1.2 Pull-in after the handover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the handover the ring runs at the reference, and the data can be up to 5300 ppm slower. The
proportional step of about 0.7 % outruns that offset, and the integral path pumps C1 until the
ring follows the data. The phase can slip by up to a UI while this happens, which is over
within 200 ns on the nominal parameters (Section 5.1). With ssc_en set, TRACK therefore restarts
the checker a second time 125 reference cycles (1 µs) after its entry, and READY waits for a
sync made after that restart. Ready then comes about 1 µs later than without the mode.

The integral path must slew 330 ppm/µs to follow the spread. With about 1 µA per bbpd slice on
C1 of 24 pF and Kvco near 200 MHz/V, each net vote moves the ring by about 33 ppm, and the loop
makes about two net votes in every ring cycle of 2 ns while it trails the data. That is about
100 times the spread's slope.

1.3 Model
~~~~~~~~~

``model.data.DataSource`` takes the spread as ``ssc_ppm`` (its depth), ``ssc_hz`` and
``ssc_phase`` (the fraction of a period gone at t = 0). The data phase at each sample carries the
spread's integral in closed form (doc/notes/model.rst, Section 1.1), so the spread costs one
function call a sample. tests/test_model.py checks it against known answers (half the depth
over a whole period, the rate at the top, a quarter and the trough), checks that a ring held
still sees the spread as a walk of the data, and checks that the phase loop follows the trough.

2. Cases
--------

The logic bench (doc/notes/logic_bench.rst) runs the three cases below with ssc_en set. Their
data carries the spread and, as in the +1000 ppm case, 0.2 UIpp of sinusoidal jitter at 1 MHz,
with no random jitter or noise. The blocks bench runs the same three cases at every corner on
that corner's parameters.

============= ================================================ ==========================================
Case          Runs                                             Pass rule
============= ================================================ ==========================================
ssc_cold_lock eight cold starts, the spread 0, 1/8 .. 7/8 of   each reaches ready within 150 µs, no
              a period in at enable, so that the handovers     checker error and no ready drop for 10 µs
              fall all along the triangle                      after, phase within ±0.25 UI
ssc_wake      one cold lock, then eight wakes with the idle    each wake within 25 µs, no checker error
              exit at 0, 1/8 .. 7/8 of the spread's period     and no ready drop for 10 µs after, phase
                                                               within ±0.25 UI
ssc_track     1000 µs from ready (33 periods), then 242 µs     no return to acquisition and no checker
              (8 periods) with the transmitter 300 ppm slow    error (logic and harness) in either run,
              as well, then a cold lock without ssc_en         a window of −5 counts or below in the
                                                               first, and a return within 4 periods of
                                                               the handover without ssc_en
============= ================================================ ==========================================

The figures of the locked rows come from these cases: ssc_cold_lock_us and ssc_wake_lock_us are
the worst of the eight runs, and ssc_fa_returns, ssc_run_us and ssc_checker_errors come from the
first run of ssc_track. The blocks bench also prints ssc_count_diff_low, the lowest window count
that the harness read from COUNT_DIFF in that run. ssc_track also records the lock time of its
first run as ssc_track_lock_us, and keeps its trace at one row every 0.1 µs for the training
plot of Section 3.1. The last two checks of ssc_track keep the case honest. A spread that never
reached the windows, or a detector that ignored ssc_en, would otherwise pass it.

``python3 benches/logic.py --ssc-span-us US`` shortens the first run of ssc_track.
tests/test_logic_runner.py runs ssc_track with 100 µs and the vote gain at zero, where the case
must fail and the checker must count errors.

3. Results
----------

3.1 Nominal parameters
~~~~~~~~~~~~~~~~~~~~~~

The hand run ``python3 benches/logic.py --out build/cocotb/ssc`` on tests/cases/nominal_params.json
passed every case. Its spread-spectrum figures are listed below. They come from the model with
the logic.

=============== ==================================================================== ======
Case            Figures                                                              Result
=============== ==================================================================== ======
ssc_cold_lock   36.04 to 36.08 µs over the eight runs, phase −0.05 to +0.10 UI       pass
                10 µs after ready
ssc_wake        21.51 to 21.55 µs over the eight exits, phase −0.08 to +0.12 UI      pass
ssc_track       no return, 1000.3 µs, 0 checker and 0 harness errors, lowest window  pass
                −8 counts; 300 ppm slow, no return and 0 errors in 242.7 µs, lowest
                −8 counts; without ssc_en, a return 16.4 µs after the handover
=============== ==================================================================== ======

The three cases took 11.8, 10.6 and 35.2 CPU seconds in that run, and the whole bench 147.5.

The same three cases passed on two variants of these parameters, written to build/try for the
hand runs ``python3 benches/logic.py --params FILE --cases ssc_cold_lock,ssc_wake,ssc_track``.
The first takes the pump currents and C1 of the slowest integral path among the crossings of
doc/notes/crossings.rst (ss_cold, 0.927 µA on 26.7 pF). It gave 36.08 µs, 21.55 µs, no return,
no error and −8 counts. The second halves the vote gain (both steps and both pump currents).
It gave 36.07 µs, 21.54 µs, no return, no error and −8 counts.

doc/training_ssc_tt.png shows the first run of ssc_track from enable to two periods of the
spread after ready. It comes from the model with the logic, in the run
``python3 benches/plot_model.py`` on tests/cases/nominal_params.json, where ssc_track passed
with ready at 36.04 µs. After ready, vctrl follows the triangle over about 9 mV (2 µs average),
and the sampling phase stays within −0.12 to +0.14 UI.

3.2 Corners
~~~~~~~~~~~

The blocks bench of the clean-clone CI run of commit 5da3e4a ran the three cases at every
corner on that corner's parameters, with the VCO extracted in the block benches that feed them.
Every case passed, and the figures below are from the model with the logic (doc/datasheet.rst,
Section 5).

======================================= ======= ======= ======= ===========
Figure                                  tt      ss_hot  ff_cold Limit
======================================= ======= ======= ======= ===========
cold lock, worst of eight (µs)          36.08   36.08   36.08   150
wake, worst of eight (µs)               21.55   21.54   21.55   25
returns to acquisition in 1 ms          0       0       0       0
time after lock (µs)                    1000.3  1000.3  1000.3  1000
checker errors in 1 ms                  0       0       0       0
lowest window count                     −8      −8      −8      above −10
======================================= ======= ======= ======= ===========

The 1 ms span is 2 million bits with 0.2 UIpp of sinusoidal jitter and no random jitter or
noise, so its zero errors are an estimate for that count and no more.

4. Planted fault
----------------

tests/faults/logic_ssc_exit_swapped.patch swaps the two arms of the exit threshold, so that
ssc_en selects five counts and its absence ten. In a patched copy of the tree the hand run
``python3 benches/logic.py --cases ssc_cold_lock,ssc_track --ssc-span-us 200`` failed
ssc_track with 6 returns to acquisition and 3561 checker errors in the first run, 7 returns in
the run 300 ppm slow, and no return without ssc_en. ssc_cold_lock passed, because ready comes
before the first window that reads the spread. signoff/okapi.toml holds the patch as a fault of
the row logic_bench. In the faults stage of the clean-clone CI run of 5da3e4a the patched logic
bench printed ``failures = 1``, from ssc_track with 28 returns and 18,228 checker errors in the
1 ms run, so the fault was caught.

5. Failures met
---------------

5.1 Ready during the pull-in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of ssc_cold_lock on the nominal parameters (hand run into build/try/ssc) failed
two of its eight runs. With the spread 1/4 and 1/2 of a period in at enable, ready rose at
35.1 µs, and the logic's checker then counted 16 and 22 errors. The harness counted no error
from ready on, so the errors fell between the checker's sync and ready. The phase at ready was
+0.11 and +0.32 UI from the centre.

The handover leaves the ring at the reference, thousands of ppm above the data. A scratch
script (not kept) ran the model alone on the same parameters, with the PLL for 700 steps and then
the phase loop, handing over at −3000, −4000, −5000 and −5300 ppm. The phase moved by 0.50, 0.36,
0.43 and 0.95 UI before the loop had pulled in, and it stayed more than 0.25 UI from the centre
until 152, 104, 96 and 176 ns after the handover. The checker needs only 64 clean bits to sync,
so it could sync inside that pull-in and raise ready just before a slip.

The fix is the second checker restart of Section 1.2. The rerun (build/try/ssc2) passed every
run of the three cases, with cold lock at 36.04 to 36.08 µs and wake at 21.51 to 21.55 µs.

5.2 Setup slack of the checker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The added logic moved the routed block's worst setup slack at the slow corner from 0.093 ns to
−0.035 ns, on the checker's error sum (doc/notes/rtl.rst, Section 11). With the checker's count
registered before the sum, the hand run ``python3 flow/run.py`` gave 0.610 ns of setup slack
and 0.104 ns of hold slack, with no routing or antenna violation.
