==========================
Lane integration notes
==========================

1. Order of integration
=======================

The lane was first closed with bench clocks in place of vco and clkbuf: eight pulse sources of
2 ns period and 40 ps edges, each behind 50 Ω, drove ph0 to ph7, and every other block was already
on transistors. That run carried 112 PRBS7 bits through the channel with no error at tt (a scratch
run of 57 ns, shorter than the 159 bits the lane checks, so it proves only that the data path and
the bit comparison agree). vco and clkbuf then replaced the bench clocks, and the lane bench as
committed ran at tt with 0 errors in 127 checked bits.

2. Failures met
===============

2.1 Eye found at the edge of its fold
-------------------------------------

The first eye search tried bit latencies in order and kept the first with the largest opening.
Shifting the latency by one bit shifts the same eye by one UI, so every latency gave the same height,
and the first one put the eye centre near 1.8 UI. Its right edge then fell outside the folded range
and the measurement failed at ff_cold. The search (okapi.measure.find_eye) now breaks ties toward
the latency whose best phase lies in the middle UI of the fold.

2.2 Complex vectors from wrdata
-------------------------------

ngspice's wrdata writes a complex vector as two columns under one name, and the reader kept only the
second (imaginary) column without a word. The reader now joins such a pair into one complex column
and refuses a name that appears twice otherwise.

2.3 CPU time of the lane
------------------------

The lane holds 1355 MOSFETs, and one transient of 97 ns costs about 1050 CPU seconds at tt, against
a target of 600. A maximum step of 20 ps instead of 5 ps halves the cost of a 10 ns run
(148 s to 80 s), a looser reltol of 3e-3 saves a further 9 %, and Gear integration is slower.
The lane now runs with a maximum step of 20 ps. At tt this cost 511 CPU seconds and moved the
figures little against the 5 ps run of the same start state: eye height 704 against 713 mV, eye
width 0.898 against 0.897 UI, sampling margin 0.340 against 0.336 UI, and 0 errors in both. The
cost follows the device count, and most devices are in the clocked logic.

2.4 Cycle slips at ss_hot from the VCO reference
------------------------------------------------

The first lane at ss_hot made 24 errors in 127 bits, with 1.44 UIpp of phase wander. The ring ran
near 494 MHz on average, 1.2 % below the 500 MHz that the VCO bench had set, which is more than the
0.63 % that a full vote of the proportional path can pull, and the integral path moves only 70 kHz
a period. The VCO bench fed ib_vco from an ideal 20 µA source, while in the lane it comes from the
bias block, which gives 19.2 µA at ss_hot and 21.2 µA at ff_cold. Every VCO run of the bench now
takes ib_vco from the bias block and the bench current exactly as the lane does, so the start state
is set on the lane's own reference.

2.5 Lane CPU time against its 10 minute budget
----------------------------------------------

The lane bench at each corner runs the start state and then the lane. The attempts to bring it
within 10 CPU minutes are recorded here.

1. A maximum step of 20 ps instead of 5 ps took the lane transient at tt from 1052 to 511 CPU
   seconds (Section 2.3).
2. reltol of 3e-3 saved 9 % on a 10 ns run and Gear integration cost 28 % more, so both were left
   at their defaults.
3. The clocked logic was rewritten with C2MOS flops, 28 % fewer transistors in retime, bbpd, demux,
   div4 and pfd. It passed its block checks and the tt lane with 0 errors, but the lane transient
   took 1093 CPU seconds against about 1050 for the static flops at the same 5 ps step (on a loaded
   machine), and a 12 ns slice of the lane took 204 against 145 seconds. A version with dynamic retime flops did not find
   its operating point. The static flops were kept.
4. The start state now runs the band search, three fine points and the confirming run instead of
   the whole VCO characterisation, which took it from about 240 to 140 CPU seconds at tt.

In the sign-off run of commit 9346820 the lane bench took 677 CPU seconds at tt, 504 at ss_hot and
668 at ff_cold, so it is still up to about 11 CPU minutes a corner, 13 % over its budget.

2.6 Votes at start-up
---------------------

Before the first edge of vote_clk, up and dn can both be high for about 2 ns, because the vote
registers start from the operating point. The pump and the proportional path then see a vote in
both directions at once, which cancels. In a run of retime, bbpd, div4 and demux fed by sources in
place of the slicers, up and dn were never high together after the first vote_clk edge.

3. Start from the logic
=======================

The lane bench (benches/okapi_bench.py lane) measures the block figures that the model's
cold lock needs (frontend, the slicer aperture, the VCO's band search with its confirming,
vote and start-up runs, the divider and pfd timing, the pump and filter) and the front end's
step responses, and builds the start's model parameters from them. Their phase loop stands in
from the static vote steps, the bbpd's own latency, no random-vote offset and the confirming
run's frequency (benches/blocks/cdr.py static_phase_loop, saved as start_params.json), so that
the phase-loop bench, the longest serial run before the lane, runs beside the start and the
transient in place of before them (doc/notes/benches.rst Section 6). The logic then runs its
cold lock on that model (benches/blocks/cdr.py lock_state, the +0.4 UI data start), and the
lane starts from what it found:

* the band at ready;
* the C1 voltage at which the transistor ring runs at 500 MHz / (1 + random_offset) of the
  start's parameters. Their stand-in carries no random-vote offset, so this is 500 MHz. The
  voltage and the ring's .ic now come from settle runs under random votes (Section 7), in place
  of the confirming run described first;
* the data delayed so that the data slicers start at the model's mean sampling phase once its
  loop has settled after ready (Section 8).

The lane prints its mean frequency error over bits 0 to 31, and the model, with the phase-loop
bench's figures (model_params.json), runs the same 200 bits from the same start
(model.compare.lane_figures) for model_eye_error_pct and model_margin_error_pct. The figures of the first runs, ``signoff sim signoff/okapi.toml lane
--corner C`` on commit 5ae985a (schematic lane and model), are listed below.

============================== ========= ========= =========
Figure                         tt        ss_hot    ff_cold
============================== ========= ========= =========
bit errors in 127 bits         0         0         0
start band                     8         13        5
start vctrl, lane (V)          0.5997    0.5630    0.6182
start vctrl, model (V)         0.6017    0.5692    0.6197
start phase (UI)               −0.017    −0.082    +0.001
phase at bit 32, lane (UI)     +0.041    −0.029    +0.078
phase at bit 32, model (UI)    −0.024    −0.101    −0.023
mean f bits 0-31, lane (ppm)   −2921     −3319     −4362
mean f bits 0-31, model (ppm)  +318      +632      +964
dither, lane (UIpp)            0.169     0.207     0.191
dither, model (UIpp)           0.214     0.143     0.182
sampling margin, lane (UI)     0.337     0.319     0.355
model margin error (%)         1.3       10.0      0.7
model eye error (%)            2.4       5.0       0.1
============================== ========= ========= =========

The lane runs 2900 to 4400 ppm slow over its first 32 bits while the model runs 300 to 960 ppm
fast, so the two phases at bit 32 differ by 0.07 to 0.10 UI, over the 0.03 UI that the
start-phase sweep asks. The cause is not found yet. The start vctrl is set from a confirming run
with the votes at rest, and the lane's first vote_clk edges come after about 2 ns of votes in
both directions (Section 2.6), which is a likely part of it.

4. CPU time
===========

The lane bench took 1696 CPU seconds at tt, 1479 at ss_hot and 1806 at ff_cold in those runs, against a budget of
15 minutes (900 s). The transient itself took 761, 582 and 783 s. The attempts to bring the bench
down are listed below.

1. A maximum step of 20 ps (Section 2.3) took the transient from about 1050 to 511 CPU s.
2. Static against C2MOS flops (Section 2.5) gave no saving.
3. The start state measures only what the model's cold lock needs, not every block bench
   (okapi_bench.lane_blocks), which took the block figures from about 470 to 300 CPU s at tt.
4. The phase-loop run takes 340 to 450 CPU s a corner and the VCO table about 120 s. Neither was
   cut. The phase-loop bench runs about 950 transistors for about 100 ns in two runs.
5. KLU took the lane transient from 962 to 746 CPU s at tt with every figure within 0.12 %, but
   it was not kept, because it moved the phase-loop run's figures by up to 29 % at ff_cold. The
   bench's other runs now go to parallel workers with no run made twice (doc/notes/benches.rst,
   which records the later CPU and wall times).

The blocks bench took 1017 to 1132 CPU s a corner against a budget of 8 minutes, of which the
phase-loop run is 340 to 450 s and the VCO characterisation 230 to 320 s.

5. Start-phase sweep and a second seed
======================================

``make start-sweep`` runs the lane and the model from the model's start phase offset by −0.25,
0 and +0.25 UI, and asks the two phases at bit 32 to agree within 0.03 UI. ``make seed-run``
runs the lane and the model once more on victim seed 0x3c and aggressor seed 0x61, because the
walk depends on the pattern. Both ran at tt by hand outside CI on commit 50ba9b2 (schematic lane
and model, 127 bits checked in each lane run). The 0 UI row is the lane bench of the sign-off
run, which is the same run. The table lists every result, failures too.

========== ========== ======= =========== =========== ========== ========== ==========
Seeds      Offset     Errors  Phase lane  Phase model Margin     Margin     Agrees
           (UI)               (UI)        (UI)        lane (UI)  model (UI) (0.03 UI)
========== ========== ======= =========== =========== ========== ========== ==========
5a, 13     −0.25      0       −0.196      −0.266      0.254      0.189      no
5a, 13     0          0       +0.041      −0.024      0.337      0.341      no
5a, 13     +0.25      0       +0.209      +0.203      0.242      0.251      yes
3c, 61     0          0       +0.041      −0.014      0.355      0.371      no
========== ========== ======= =========== =========== ========== ========== ==========

No run made an error. The lane now pulls an early and a late start back alike, by 0.05 and
0.04 UI in 32 bits, where the first lane, on the earlier VCO, pulled an early start back to
−0.03 to −0.07 UI and left a late one at +0.2 to +0.28 UI (design review R11, commit 80942d3). The late start agrees with the model
within 0.006 UI. From the other starts the lane's phase at bit 32 lies 0.055 to 0.07 UI
later than the model's, because the model does not show the lane's slow first 32 bits
(Section 3), so the sweep's 0.03 UI agreement is missed at −0.25 and 0 UI. On the
second seed pair the model's eye height (713 against 697 mVppd) and sampling margin (0.371
against 0.355 UI) agree with the lane within 2.3 and 4.5 %.

``make seed-run CORNER=C`` ran at all three corners on the tree of commit 5de4a7c (lane with the
VCO extracted and merged, 127 bits checked, the model from the same start, both from the start of
Sections 7 and 8), by hand beside the clean-clone CI run of that commit and at the lowest
priority. The table gives every figure that the run prints.

================================ ========= ========= =========
Second seed pair (3c, 61)        tt        ss_hot    ff_cold
================================ ========= ========= =========
bit errors in 127 bits           0         0         0
start phase (UI)                 −0.012    −0.031    +0.001
lock point, lane (UI)            −0.004    −0.032    +0.009
lock point, model (UI)           −0.009    −0.029    −0.001
walk, lane (UI)                  +0.009    −0.001    +0.008
sampling margin, lane (UI)       0.412     0.390     0.404
sampling margin, model (UI)      0.409     0.404     0.414
model margin error (%)           0.7       3.7       2.5
eye height, lane (mVppd)         702       732       665
eye height, model (mVppd)        713       773       665
model eye error (%)              1.5       5.6       0.0
mean f bits 0-31, lane (ppm)     −1485     −1923     −2850
================================ ========= ========= =========

On this pair the model's lock point lies within 0.01 UI of the lane's at every corner, and its
margin within 3.7 %. Design review R40 had found the margin 21.1, 3.7 and 19.4 % off on a pair
held out from the project's runs, which was not run here.

``make seed-run CORNER=C`` ran again at all three corners on the tree of commit 9e6e779, whose
circuit is that of the clean-clone run of b27e7c4 with the bbpd's rate input and the later vote
clock, by hand outside CI (lane with the VCO extracted and merged, 127 bits checked, the model from
the same start). The table gives every figure that the run prints.

================================ ========= ========= =========
Second seed pair (3c, 61)        tt        ss_hot    ff_cold
================================ ========= ========= =========
bit errors in 127 bits           0         0         0
start phase (UI)                 −0.013    −0.029    −0.004
lock point, lane (UI)            −0.002    −0.024    +0.011
lock point, model (UI)           −0.012    −0.028    −0.003
walk, lane (UI)                  +0.012    +0.005    +0.015
sampling margin, lane (UI)       0.415     0.392     0.408
sampling margin, model (UI)      0.408     0.403     0.411
model margin error (%)           1.6       2.7       0.6
eye height, lane (mVppd)         701       732       666
eye height, model (mVppd)        713       773       665
model eye error (%)              1.7       5.7       0.1
mean f bits 0-31, lane (ppm)     −1509     −1830     −2741
================================ ========= ========= =========

The model's margin agrees with the lane's within 2.7 % and its lock point within 0.014 UI at
every corner on this pair too.

``benches/start_sweep.py --corner C --offsets=-0.25,0.25`` (the offsets of ``make start-sweep``
less the 0 UI run, which is the lane bench of the clean-clone CI run, Section 8) ran at all three
corners on the same tree and in the same way. The start sweep now judges the mean lock points
over the checked bits. The table lists every result, misses included.

======== ====== ======= ========== ========== ========= ========= ========= ========
Corner   Offset Errors  Lock point Lock point Agrees    Walk,     Margin    Margin
         (UI)           lane (UI)  model (UI) (0.03 UI) lane (UI) lane (UI) error (%)
======== ====== ======= ========== ========== ========= ========= ========= ========
tt       −0.25  0       −0.071     −0.028     no        +0.192    0.176     63.3
tt       +0.25  0       −0.017     +0.014     no        −0.255    0.384     25.1
ss_hot   −0.25  0       −0.151     −0.086     no        +0.130    0.143     56.5
ss_hot   +0.25  0       −0.005     +0.036     no        −0.224    0.338     20.5
ff_cold  −0.25  0       −0.027     −0.015     yes       +0.223    0.231     26.1
ff_cold  +0.25  0       −0.001     +0.010     yes       −0.252    0.362     16.3
======== ====== ======= ========== ========== ========= ========= ========= ========

No run made an error. From a start 0.25 UI off, the lane and the model are still pulling in
during the checked bits, so the mean lock point over them carries the pull-in. The lane pulls in
more slowly than the model from an early start and faster from a late one at tt and ss_hot, by
0.03 to 0.07 UI in the mean, while at ff_cold the two agree within 0.03 UI from both sides. The
model's vote terms come from segments of one sign held for eight periods and from balanced random
votes (doc/notes/phase_loop.rst, Section 9), which do not show how the ring answers a long run of
votes of one sign from a phase far off its lock point, where the lane's up and dn pull-in differ.

6. Votes into pn
================

With the votes steered into pn past the control mirror, the phase loop's latency fell from 15 to
25 UI to 7.2 to 8.6 UI (doc/notes/phase_loop.rst, Section 7). The lane bench of the clean-clone
CI run of commit 3795926 gave the figures below (VCO extracted, 127 bits checked in each
lane run; the model from the same start).

============================== ========= ========= =========
Figure                         tt        ss_hot    ff_cold
============================== ========= ========= =========
bit errors in 127 bits         0         0         0
phase-loop latency (UI)        7.66      8.57      7.22
dither, lane (UIpp)            0.082     0.073     0.123
dither, model (UIpp)           0.079     0.021     0.109
mean f bits 0-31, lane (ppm)   −3263     −3607     −4012
mean f bits 0-31, model (ppm)  +690      −479      +1006
phase at bit 32, lane (UI)     +0.075    +0.033    +0.093
phase at bit 32, model (UI)    −0.005    −0.002    −0.014
sampling margin, lane (UI)     0.375     0.389     0.359
sampling margin, model (UI)    0.411     0.438     0.401
model margin error (%)         9.6       12.7      11.6
============================== ========= ========= =========

The dither fell from 0.16 to 0.20 UIpp with the votes into ctl to 0.07 to 0.12 UIpp, under the 0.12
UIpp expected at tt and ss_hot and 0.003 UIpp over it at ff_cold, where the full vote is largest
(0.87 %). The lane's sampling margin grew by 0.06 UI at ss_hot and 0.05 UI at ff_cold and held at
tt, and the model's margin now agrees with the lane's within 9.6 to 12.7 % at every corner. The lane
still runs 3300 to 4000 ppm slow over its first 32 bits, outside the ±1500 ppm expected, while the
model stays within 1000 ppm. The walk did not shrink with the latency, so the ring's answer to a
vote does not drive it. The lane ends its 32 settling bits 0.03 to 0.09 UI later than it started,
which reads as the lane settling onto a lock point of its own later than the model's sampling phase
that it starts from. The start phase comes from the model's definition of the sampling instant
(clock crossing at the slicer plus aperture, design review R10), and the lane's bang-bang lock point
also carries the slicers' clock-to-q and the bbpd's timing, which the model does not. That reading
was not tested by a run, and the model's lag term and its replay of the bench (signoff/pending,
review_model_lag and review_vote_replay) are where it will be taken up.

The lane bench of the clean-clone CI run of commit 312e4c7 starts from the logic's cold lock on
the model with the static-step stand-in (Section 3) and runs the phase-loop bench beside its
transient; the model that it is compared with takes that bench's figures, which came out as in
the hand runs at every corner. Its figures are below (VCO extracted, 127 bits checked in each
lane run; the model from the same start).

============================== ========= ========= =========
Figure                         tt        ss_hot    ff_cold
============================== ========= ========= =========
bit errors in 127 bits         0         0         0
start phase (UI)               +0.001    −0.027    −0.007
phase-loop latency (UI)        7.67      8.14      7.11
dither, lane (UIpp)            0.083     0.070     0.115
dither, model (UIpp)           0.077     0.029     0.092
mean f bits 0-31, lane (ppm)   −3945     −3632     −4953
mean f bits 0-31, model (ppm)  +237      −803      −292
phase at bit 32, lane (UI)     +0.076    +0.029    +0.106
phase at bit 32, model (UI)    +0.003    +0.001    +0.004
sampling margin, lane (UI)     0.374     0.393     0.346
sampling margin, model (UI)    0.408     0.437     0.408
model margin error (%)         9.0       11.3      17.7
============================== ========= ========= =========

The dither is now under the 0.12 UIpp expected at every corner. The mean frequency over the first
32 bits still misses ±1500 ppm at every corner, by more than in the run of 3795926 at tt and
ff_cold, and the model's margin error at ff_cold grew from 11.6 to 17.7 %, within the row's 20 %:
the lane again ends its settling bits 0.03 to 0.11 UI later than it started, while the model
stays within 0.005 UI of its start, so the error follows the lane's walk, which the model's pure
delay does not carry (R23; signoff/pending, review_model_lag).

The lane bench of the clean-clone CI run of commit 6a8c57a, the first on the merged extraction
with the VCO's points in shared sessions and 175 simulated bits (doc/notes/benches.rst Section
7), gave the figures below (VCO extracted and merged, 127 bits checked in each lane run; the
model from the same start).

============================== ========= ========= =========
Figure                         tt        ss_hot    ff_cold
============================== ========= ========= =========
bit errors in 127 bits         0         0         0
start phase (UI)               −0.007    −0.027    −0.002
phase-loop latency (UI)        7.67      8.14      7.10
dither, lane (UIpp)            0.079     0.070     0.114
dither, model (UIpp)           0.051     0.029     0.092
mean f bits 0-31, lane (ppm)   −4505     −3632     −5071
phase at bit 32, lane (UI)     +0.082    +0.029    +0.112
sampling margin, lane (UI)     0.368     0.393     0.341
sampling margin, model (UI)    0.426     0.437     0.410
model margin error (%)         15.6      11.3      20.3
============================== ========= ========= =========

At ss_hot the model's phase at ready came out as in the run of 5da3e4a, and every lane figure
equals that run's to six digits, so the merged netlist and the shorter transient leave the lane
as it was from the same start. At tt and ff_cold the model's parameters moved by 1e-9 to 2e-5 of
their values, and its bang-bang loop stood at ready 0.009 UI earlier and 0.005 UI later within
its dither. The lane followed its start, and at ff_cold its margin fell from 0.346 to 0.341 UI
while the model's rose from 0.408 to 0.410 UI, so the model margin error reached 20.3 % against
the row's 20 %. The row stands in signoff/pending until the lock point is measured on
transistors and the lane starts at the model's mean phase (R26 and R28).

With the phase-loop bench of doc/notes/phase_loop.rst Section 8, which reads f0 on a settled ring
before the first data edge and the latency to half the step of the up and dn half-difference, the
model takes random-vote offsets of +212, +51 and +164 ppm in place of −184, −42 and −282 ppm,
steps within 3 % of the static ones, and latencies of 7.61, 8.18 and 7.14 UI. The lane benches of
the tree of commit c30c1b9 (``signoff sim signoff/okapi.toml lane --corner CORNER``, VCO
extracted and merged), and the clean-clone CI run of that commit with the same figures, started
from the same phases as before (−0.007, −0.027 and −0.002 UI), and
the transistor lane gave the same figures to the last digit printed. The model's sampling margin
came out at 0.430, 0.440 and 0.399 UI and its dither at 0.048, 0.022 and 0.104 UIpp, so the
model margin error is 16.9, 12.1 and 17.3 % (tt, ss_hot, ff_cold), within the row's 20 % at every
corner. The row still holds or fails with where the lane settles against the model's lock point,
which R26 and R28 leave open (signoff/pending, review_lock_point).

7. Start in equilibrium
=======================

The lane starts from a ring that has settled under the lane's own supply and vote activity.
benches/decks/lane_settle.sp holds the bias block, the extracted VCO, clkbuf and eight slicer
loads, as the confirming run does, with three differences. Every supply sits at the lane's
supply at the start of its transient. The votes switch in a seeded, balanced random pattern, in
which each 2 ns period one slice votes up, one votes dn and two do not vote, with edges 0.35 ns
into the period as the bbpd launches them. Each run lasts 40 ns from the ring kick with the lane
transient's steps (2 ps, at most 20 ps). The frequency is read over the last eight o0 periods,
whose two halves must agree within 300 ppm, and vctrl is stepped along the fine curve until
that frequency lies within 150 ppm of the target (benches/blocks/vco.py, tune_settled). The lane's
.ic then takes every internal node of vco and clkbuf at the last o0 rise of the last run, which
includes vr, pn, vdum and the leg nodes pu0 to pu3 and pd0 to pd3. The supply drop comes from
the operating point of the lane deck with the ring held in its kick (okapi/lane.py,
supply_drop). That run goes beside the cold lock on the model, so only the settle runs stand in
series before the transient, where the confirming runs stood before.

The lane prints two figures of its start, listed below.

==================== ================================================================ =========
Figure               Definition                                                       Target
==================== ================================================================ =========
first_periods_ppm    mean frequency of the first eight ph0 periods against 500 MHz     ±1000
c1_move_mv           voltage on C1 (node nc1 of lf) at the end less at the start       ±1
==================== ================================================================ =========

7.1 What slowed the first periods
---------------------------------

Each candidate was tried alone in a lane transient cut to 20 to 30 ns and run by hand at tt:
the deck of okapi/lane.py (lane_body, ``tran 2p 25n 0 20p`` or its 20 and 30 ns forms) from the
start state that prepare_lane makes on commit eb64d3c (band 6, vctrl 0.60231 V, start phase
−0.007 UI), VCO extracted and merged, with the change named in each row. The table lists every
run.

============================================================ ======= ======= ==============
Run at tt                                                    First   C1      Periods 9 to
                                                             eight   move    12 (ppm)
                                                             (ppm)   (mV)
============================================================ ======= ======= ==============
lane as started on eb64d3c                                   −4496   +1.10   −100 to +1100
vco votes held at rest, C1 held by a source                  −5009   0       −4100 to −3100
as above, ideal supply in place of the bench's 0.1 Ω         −2784   0       −2800
as above, ring and clkbuf .ic from a ring settled for 40 ns  −2846   0       −2800
settled ring tuned to 500 MHz, votes live, ideal supply      −2041   −0.24   −2800 to +2100
as above with the bench's supply                             −3176   +0.61   −2000 to +4000
============================================================ ======= ======= ==============

The ring alone, vco_confirm.sp lengthened to 60 ns at the start vctrl, read −475 ppm over its
periods 3 to 6, which the confirming run reads, and settled at −2637 ppm after 25 ns.

Three causes were found, of which the first two set the start state.

1. The confirming run lasts 13 ns from the ring kick, and its ring has not settled. The ring
   starts about 20,000 ppm fast from the operating point, because pb, nb, pn and vdum move by
   1.5 to 4 mV once it switches, and it reaches a steady frequency only after about 25 ns. The
   confirming run reads its frequency from periods 3 to 6, which lie within the 2 % that the
   reading asks and average −475 ppm, so it passed at a vctrl where the settled ring runs
   2,637 ppm slow at tt. The settle run measures the ring after it has settled, and the start
   vctrl rose by 5.9, 4.2 and 6.1 mV (tt, ss_hot, ff_cold), about the 4.2 to 4.8 mV that C1
   used to climb through the transient.
2. The ring's pmos references (pf, vi, mi, pv, p1, p3 and pb) were set in the .ic from a run at
   exactly vdd, while the lane's supply sits 0.5 to 0.75 mV lower behind the bench's 0.1 Ω. Every
   pmos mirror then starts with too little gate drive, ctl falls by 0.4 mV in the first period
   and recovers over about eight periods, which cost 2,200 ppm over the first eight periods at
   tt. The settle run now runs at the lane's supply at its start.
3. With both fixed, the first two periods lie within ±900 ppm at every corner, and the lane's
   bang-bang loop then votes dn for five to six periods and moves the clock 0.08 to 0.10 UI
   later (tt and ff_cold), which is where the lane locks (R26 of the design review). The
   25 ns transients from the settled start (the last table of this section), with the data
   moved so that the start phase lies 0.05 or 0.10 UI later than the model's, gave the
   figures below. The first periods come within ±1000 ppm once the start lies 0.07 to 0.12 UI
   later, so this part is the lane's own lock point, which the model does not know yet, and
   not the state of the ring.

========================== ================= ================= =================
Start phase from the model tt                ss_hot            ff_cold
(UI)                       (ppm, mV)         (ppm, mV)         (ppm, mV)
========================== ================= ================= =================
0                          −1237, −0.77      −1948, −0.51      −3032, −0.25
+0.05                      −724, −0.08       −1172, +0.04      −1100, +0.21
+0.10                      +1038, +0.68      −297, +1.06       +1091, +0.54
========================== ================= ================= =================

Each cell gives the mean error of the first eight ph0 periods and the move of C1 over the 25 ns.

The vote path itself moved little. Under balanced random votes vr settles about 0.6 mV above its
level with the votes at rest, and pn and vdum within 0.4 mV, so the leg currents change by under
1 %. The votes in both directions before the first vote_clk edge (Section 2.6) did not occur
from the settled state: in the runs at tt and ff_cold, up and dn were never high together in
the first 2 ns.

With the settled start at all three corners, from the settle runs as first built (5 ps steps,
tuned within 0.05 %, Section 7.3), the 25 ns transient gave the figures below.

=================================== ======= ======= =======
25 ns transient, settled start      tt      ss_hot  ff_cold
=================================== ======= ======= =======
first two ph0 periods (ppm)         +204    −597    +129
                                    +854    −604    −331
first eight periods (ppm)           −1237   −1948   −3032
C1 move over 25 ns (mV)             −0.77   −0.51   −0.25
=================================== ======= ======= =======

7.2 The lane from the settled start
-----------------------------------

The lane bench ran with the settled start at all three corners, ``signoff sim
signoff/okapi.toml lane --corner CORNER`` on the trees of commits f8cbaad (settle runs with
5 ps steps, Section 7.3) and 4f1dcda (the settle run as described above), with the VCO extracted
and merged, 127 bits checked in each lane run, and the model from the same start. The table
compares them with the datasheet's lane table, the sign-off run of commit c30c1b9, whose start
came from the confirming run. Each cell lists tt, ss_hot and ff_cold.

================================ ======================= ======================= =======================
Figure                           c30c1b9 (confirming     f8cbaad                 4f1dcda
                                 run)
================================ ======================= ======================= =======================
bit errors in 127 bits           0, 0, 0                 0, 0, 0                 0, 0, 0
start vctrl (V)                  0.602, 0.555, 0.637     0.608, 0.560, 0.643     0.609, 0.561, 0.644
eye height (mVppd)               690, 721, 651           707, 733, 659           699, 735, 659
eye width (UI)                   0.901, 0.900, 0.905     0.901, 0.901, 0.905     0.901, 0.900, 0.906
sampling margin (UI)             0.368, 0.393, 0.341     0.427, 0.416, 0.393     0.396, 0.404, 0.398
phase error at bit 32 (UI)       +0.082, +0.029, +0.112  +0.001, −0.027, +0.057  −0.017, −0.043, +0.028
dither (UIpp)                    0.079, 0.070, 0.114     0.047, 0.036, 0.092     0.078, 0.047, 0.072
mean f, bits 0 to 31 (ppm)       −4505, −3632, −5071     −1512, −1898, −3655     −1177, −1553, −2382
first_periods_ppm                not printed             −1310, −1702, −3213     −973, −1355, −2021
c1_move_mv                       not printed             −0.09, +0.41, +0.33     −0.58, −0.48, −0.64
energy (pJ/bit)                  3.32, 2.91, 3.79        3.33, 2.93, 3.79        3.32, 2.92, 3.80
model eye error (%)              3.3, 7.0, 1.4           0.9, 5.2, 0.1           2.0, 5.0, 0.1
model margin error (%)           16.9, 12.1, 17.3        0.8, 5.9, 1.7           8.7, 8.9, 0.4
================================ ======================= ======================= =======================

The model's own figures did not move (eye 713, 772 and 660 mVppd, margin 0.430, 0.440 and
0.399 UI), because its start phase and parameters are the same. Every row of the specification
holds at every corner in both runs. In the run of 4f1dcda the lane's phase at bit 32 lies within
0.05 UI of the model's at every corner, where it lay 0.03 to 0.11 UI later before, and C1
moves by less than 0.7 mV at every corner, where it climbed 4.2 to 4.8 mV in the runs read for
R33. The first eight periods meet ±1000 ppm at tt alone and run 1,355 and 2,021 ppm slow at
ss_hot and ff_cold. In both runs the first period lies within ±520 ppm at every corner, and
over the next nine to twelve periods the clock moves 0.07 to 0.11 UI later (ph0 edges against a
500 MHz grid), which is the pull-in to the lane's own lock point of Section 7.1. The
two settled starts differ by 0.6 to 1.1 mV of vctrl, and the lane's margin at tt moved from
0.427 to 0.396 UI between them, so the single figures at bit 32 and the margin still follow
where the dither stands as much as the start (R28).

The start state took 55, 80 and 64 CPU s at tt, ss_hot and ff_cold in the run of 4f1dcda, in two,
three and two settle runs of 40 ns, in series before the transient as the confirming runs were.
The supply's operating point took 10 to 13 CPU s beside the cold lock.

7.3 Failures met in the settle run
----------------------------------

Two failures were met while building the settle run, both in ``signoff sim`` runs of the lane
bench at all three corners.

1. Step size. The first settle runs used the confirming run's 5 ps step with no maximum, while
   the lane runs with steps of at most 20 ps. The first settle run of each bench (the same
   vctrl and supply in both) read −2907, −2085 and −3603 ppm with 5 ps steps (commit f8cbaad)
   and −3166, −2564 and −3924 ppm with the lane's steps (commit c19e36a) at tt, ss_hot and
   ff_cold, so the ring that the 5 ps runs tuned ran 260 to 480 ppm slow in the lane. The settle
   run now takes the lane's steps, which also cut the start state from 207 to 267 CPU s to 55 to
   80 CPU s (commit 4f1dcda).
2. Warm starts. The runs after the first one started from the node voltages of the run before,
   at a vctrl a few mV away, to save length. Such a run settles more slowly than one from the
   kick, because its bias nodes start at the other vctrl's levels: at ss_hot (commit c19e36a)
   the run after a 7.6 mV step still moved by 790 ppm over its last eight periods at 30 ns, and
   the bench stopped on the settle test (312 ppm between the halves). At commit f8cbaad the warm
   runs at tt read 200 to 300 ppm off the fine curve's slope and took four runs to converge.
   Every settle run now starts from the kick and lasts 40 ns.

8. Lock point and walk
======================

The bang-bang loop dithers 0.07 to 0.12 UIpp about its lock point, so the lane and the model are
compared on means, not on single instants. The lane prints lock_point_ui, the mean sampling phase
of the data slicers from the eye centre over the 127 checked bits (okapi.measure.sampling_track),
and walk_ui, that mean less the start phase. The model prints the same two figures from the same
start and bits, and model_lock_point_error_ui is the model's lock point less the lane's. A
triangular limit cycle of 0.115 UIpp and 32 UI about a 0.04 UI offset reads 0.04 ± 0.005 UI from
each of eight starting phases (tests/test_measure.py).

The lane starts from the logic's cold lock on the model. Ready rises about 0.1 µs after the
handover to the phase loop, while the loop still pulls in from the phase at which the PLL left the
ring, so the mean over the words just before ready is a mean over the pull-in (+0.12 UI against a
settled +0.0004 UI on tests/cases/nominal_params.json). The lane therefore starts from the mean
sampling phase over the last 16 words (256 UI) of the 10 µs quiet span after ready, when the loop
has settled (lock_settled_phase_ui of the cold_lock case). The phase at ready and its mean are
still printed as start_phase_last_ui and start_ready_phase_ui.

The lane still prints freq_error_bits0_31_ppm, the mean frequency of the ph0 periods whose rising
edges lie in bits 0 to 31. That window holds seven whole ph0 periods (14 ns), so 1 ps of error in
an end edge is about 70 ppm, and the dither alone moves an end edge by up to 30 ps, about
2,000 ppm. The figure resolves a phase change of more than about 0.05 UI across the settling
bits, which is the walk seen through a short window, but it cannot judge a frequency offset of
±1,500 ppm. The start's frequency is judged instead on the first eight ph0 periods against a
start in equilibrium.

Read from the lane waveforms of the runs of Section 7.2 (commit 4f1dcda, before the edge-balance
bench) with the same measurement, the lane's lock point was +0.007, −0.024 and +0.013 UI (tt,
ss_hot, ff_cold) and its walk +0.014, +0.004 and +0.015 UI. From the confirming-run start of
commit eb64d3c at tt it had been +0.040 UI, with a walk of +0.048 UI.

The lane bench of the clean-clone CI run of commit 5de4a7c, with the settled start, the start at
the model's settled mean phase and the model's phase delays from the edge-balance bench
(doc/notes/balance.rst), gave the figures below (VCO extracted and merged, 127 bits checked in
each lane run; the model from the same start).

=============================== ========= ========= =========
Figure                          tt        ss_hot    ff_cold
=============================== ========= ========= =========
bit errors in 127 bits          0         0         0
start phase (UI)                −0.012    −0.031    +0.001
lane lock point (UI)            +0.009    −0.021    +0.010
walk (UI)                       +0.021    +0.010    +0.009
model lock point (UI)           −0.015    −0.036    −0.002
model less lane (UI)            −0.024    −0.015    −0.012
dither, lane (UIpp)             0.077     0.050     0.108
first eight ph0 periods (ppm)   −957      −1480     −2021
C1 move (mV)                    −0.58     −0.55     −0.42
mean f bits 0-31 (ppm)          −1164     −1708     −2383
sampling margin, lane (UI)      0.400     0.398     0.381
sampling margin, model (UI)     0.414     0.398     0.421
model margin error (%)          3.4       0.1       10.6
model eye error (%)             1.8       5.0       0.4
=============================== ========= ========= =========

The walk is under 0.05 UI and the model's lock point lies within 0.03 UI of the lane's at every
corner. The lane's lock point lies within 0.03 UI of its eye centre at every corner, so the data
sample was not centred in the circuit, and the sampling margin before and after is the one in
the table (0.368, 0.393 and 0.341 UI in the CI run of c30c1b9, from the confirming-run start).
The model's margin error is under 10 % at tt and ss_hot and 10.6 % at ff_cold, where the lane's
margin is set by the widest swing of its 0.108 UIpp dither and the model's dither came out
smaller. The first eight periods meet ±1000 ppm at tt alone. Three starts were recorded against
that target (Sections 7.1 and 7.2 and this run): −973, −1355 and −2021 ppm from the settle runs
of commit 4f1dcda, and the figures above, against −4489, −3459 and −5114 ppm from the confirming
run. What is left is the bang-bang loop's first swing, whose sign and size depend on where in
its dither the lane starts, so it stands in signoff/pending with these figures.

9. The lane at 1 Gb/s
=====================

The lane bench also runs the lane in the half-rate mode, beside the 2 Gb/s transient and from
the same block runs, with its own cold lock on the model and the same settled ring where the
band agrees. Its deck, start, figures and runs are described in doc/notes/half_rate.rst,
Section 4, and its figures are printed with a half\_ prefix.
