Benches: plain decks, parallel runs and CPU time
================================================

1. Plain decks
--------------

The fixed part of every block bench is a plain ngspice deck in benches/decks: the sources with
their source resistance and edges, the loads, the analysis, the ``.save`` of what the bench
reads and the ``wrdata`` line. Each deck starts with its title line, includes ``header.spice``
(models, temperature, ``vdd`` and ``wire``) and ``cells.spice`` (the netlist), and sets its
parameters on ``.param`` lines whose defaults are values at tt. Python keeps the searches, the
fits and the figures. It hands a deck its values by replacing those defaults, and a name that
the deck does not define exactly once fails the run. Stimulus that a search computes (PWL data
patterns, trial steps) is written by the bench into an include named after its deck.

The decks are listed below.

======================== =============== ====================================================
Deck                     Bench           Run
======================== =============== ====================================================
frontend_ac.sp           frontend        pads, termination and loaded ctle, AC; lone pad
frontend_dc.sp           frontend        ctle DC sweep at vcm, bias currents
frontend_off.sp          frontend        bias disabled, operating point
pulse.sp                 pulse           transmitters, channel and front end, step responses
pulse_pad.sp             pulse           transmitters and channel into the IBIS pad load
eye_timing.sp            lane            front end on 96 PRBS7 bits, eye centre
slicer_delay.sp          slicer          clock-to-q and power at one common mode
slicer_aperture.sp       slicer, lane    aperture trials of one search round
offsets.sp               offsets         eight slicers on a staircase, up or down
digital_votes.sp         digital         slicers, retime and bbpd on skewed data
digital_divider.sp       digital, lane   div4 and demux with two resets
digital_pfd.sp           digital, lane   refbuf and pfd, normal and start-up edges
loop_filter.sp           loop, lane      filter admittance in both modes
loop_pump.sp             loop, lane      pump into the filter and into held vctrl
vco_freq.sp              vco, vco_band   one frequency point of band, vctrl and votes
vco_confirm.sp           vco, lane       ring with slicer loads at one point, node voltages
vco_start.sp             vco, lane       bias and ring from idle
lane_settle.sp           lane            ring with slicer loads settled under random votes
phase_loop_place.sp      phase_loop      ring start with the data held
phase_loop_votes.sp      phase_loop      slicers, retime, bbpd and ring on the vote pattern
edge_balance.sp          balance         free ring, slicers, retime and bbpd, votes held off
======================== =============== ====================================================

``make decks CORNER=tt`` writes build/decks/tt with the corner's header, the netlist (with the
VCO's merged extraction where ``make merged`` has written it) and each generated include at its
default. A deck then runs by hand in that folder with
``PDK=ihp-sg13g2 ngspice -b ../../../benches/decks/NAME.sp``. PDK must be set because the kit's
.spiceinit reads it. The lane deck is still written by okapi/lane.py, because its data and .ic
come from the start state.

2. Runs
-------

okapi/spice.py runs every deck in a folder of its own with one ngspice thread. Runs that do not
wait on each other start at once, and every ngspice run on the machine then takes one of a
fixed number of slots: the machine's core count, lowered by the environment variable
OKAPI_WORKERS where it is set. The slots are lock files in one folder outside the project
(/tmp/okapi-slots-UID, or OKAPI_SLOTS), because the sign-off runs its benches, corners and
crossings as separate processes and its planted faults in copies of the project, and all of
them must draw on one count. A run holds its slot with ``flock`` for as long as its ngspice
lives, so the kernel frees the slot when a bench dies. A waiting run holds a locked ticket, and
a free slot goes to the lowest niceness first and then to the earliest ticket. A waiter polls
every 50 ms, which cost under 1 % of a core with 24 processes waiting. A failed run fails its bench and names its
deck and log. Each run's CPU time is taken from the kernel when it ends and booked to the part
of the bench that asked for it, so that every part prints ``cpu_PART_s``, ``wall_PART_s`` and
``runs_PART`` and the bench prints ``cpu_total_s`` and ``wall_total_s``. A bench that is stopped
by a signal kills its running children and exits, and a bench that is killed outright takes
them with it, because each child is started with a parent-death signal.

The blocks bench starts the front end, slicer, digital, loop and pulse benches and the VCO's
band search at once. The VCO measures the ends of the two bracketing bands, then the lane's
operating point (three fine points and the confirming runs) beside the vote runs. The
phase-loop bench starts from that point (its step guess taken from the vote runs, and the bbpd
latency that it is held against from the digital bench, which it waits for), and runs beside
the rest of the characterisation: the fine curve, the temperature ends, the confirming runs of
the fine curve's vctrl, then the start from idle and every point of the model's VCO table. The
model's frequency scale is taken at the band and vctrl at which the phase loop ran. The model's
four logic cases then run each in a logic bench of its own, beside the AMI comparison and the
jitter-tolerance search.

The lane bench starts the front end, the slicer's aperture, the divider and pfd, the loop, the
pulse and eye-centre runs and the band search at once. The confirming runs of the operating
point go beside vote runs at the chosen band and beside the digital bench's vote run, which
gives the bbpd latency that the phase loop is held against, and the start run and the VCO table
follow. The phase-loop bench then runs beside the whole of the lane's start and transient: the
model's cold lock on parameters whose phase loop stands in from the static vote steps, the
bbpd's own latency, no random-vote offset and the confirming run's frequency
(``cdr.static_phase_loop``, saved as start_params.json), the tuning of the handed-over band
(whose last confirming run gives the .ic) and the transient. The model that the lane is
compared with takes the phase-loop bench's figures (model_params.json) and starts from the same
phase as the lane.

The sign-off starts every bench at once, and before the shared count the machine held about
48 ngspice runs on 8 cores. The blocks bench runs at niceness 10 and the lane at 4, which now
also orders them in the slot queue, so that the short benches with tight time-outs (offsets,
vco_band, logic) are served first and the lane, whose serial transient sets the wall time,
before blocks. The tests and both configurations run side by side
in ``make test``.

3. Runs no longer made
----------------------

The runs below were made twice or longer than their figure needs. The figures are from hand
runs at tt with two workers on a shared machine.

=================================== =================== ===================================
Runs                                Before              After
=================================== =================== ===================================
VCO table for the model             17 runs, 290 CPU s  10 runs, 188 CPU s
tune_band and start_state (lane)    5 runs, 298 CPU s   2 runs, 183 CPU s
start from idle                     200 ns at 50 ps     120 ns, 1 µs only without 8 cycles
phase loop at tt and ff_cold        place and one run   the same
phase loop at ss_hot                place and two runs  the same (doc/notes/phase_loop.rst)
=================================== =================== ===================================

4. Solver trials
----------------

KLU was tried against the default Sparse solver on the same deck, every figure compared.

========================= ============= ============= ==========================================
Run                       Sparse CPU s  KLU CPU s     Largest change of a figure
========================= ============= ============= ==========================================
lane transient, tt        962           746           0.12 % (phase_error_bit32_ui)
phase loop vote run, tt   452.6         421.2         0.002 %
phase loop vote run,      603.4 (place  552.2 (place  29 % (pl_random_offset_ppm, −570 against
ff_cold                   and votes)    and votes)    −733 ppm), 4.8 % (pl_up_step_pct)
VCO frequency point, tt   28.4          26.3          below 1e-9
========================= ============= ============= ==========================================

The lane's transient ran both ways at once on the same machine, from the deck of an unchanged
run, and ``.save`` of the read vectors alone changed no figure. At ff_cold the two phase-loop
runs (hand runs at band 3 and vctrl 0.615734 V) already differed by 0.01 % in the ring's
periods before the first vote, and the random-vote offset, taken over 16 periods, followed. KLU
was first kept on the lane and the vote run from the tt trial, and a clean-clone sign-off of
commit dbbb223 ran with it. There the phase-loop figures at ff_cold moved as in the table, the
lane's start state with them, and model_margin_agrees at ff_cold rose to 37.7 %. Neither run keeps
KLU now. Device evaluation of the PSP models takes most of the time, which is why the solver
saves little on the small decks.

The trial was repeated at all three corners on the decks of the clean-clone sign-off run of
commit 5da3e4a, whose netlist holds Magic's extraction of the VCO. Each deck ran by hand with
ngspice-45 twice at the same time, once as written and once with ``option klu`` ahead of
``tran``, on a machine of 8 cores that other runs shared. Every KLU log names KLU as its solver,
and every Sparse run wrote the sign-off's output exactly. Both vote runs of a corner took the
data that the sign-off's placing run had placed. The figures were taken with ``analyse`` of
benches/blocks/phase_loop.py and ``figures`` of okapi/lane.py from the sign-off's start state,
and the model rows were recomputed from model_params.json with the loop run's figures put in.
The table below gives the CPU seconds (user and system) and the largest change of a figure.

======================== ======= ============ ========== ==============================================
Run                      Corner  Sparse CPU s KLU CPU s  Largest change of a figure
======================== ======= ============ ========== ==============================================
lane transient           tt      556.3        439.3      +0.001 ppm (freq_error_bit32_ppm)
lane transient           ss_hot  473.8        374.1      below 0.001 %
lane transient           ff_cold 582.8        497.1      −84 ppm (freq_error_bits0_31_ppm, −4953
                                                         against −5037), model_eye_error_pct 1.09
                                                         against 1.19 %
phase-loop vote run      tt      309.8        275.8      −0.08 % (pl_dn_settle_pct)
phase-loop vote run      ss_hot  263.0        233.9      −0.005 % (pl_random_offset_ppm)
phase-loop vote run      ff_cold 360.5        318.2      −15 % (pl_dn_settle_pct, −1.31 against
                                                         −1.51), model_margin_error_pct 17.74
                                                         against 17.96 %, +9 ppm random offset
phase-loop placing run   tt      33.8         29.5       below 0.1 ppm of the period
phase-loop placing run   ss_hot  34.2         29.8       below 0.1 ppm of the period
phase-loop placing run   ff_cold 40.3         39.0       −10 ppm of the period, data 2.2 ps earlier
VCO point runs p0, ±1    tt      47.6         50.0       below 0.001 ppm
======================== ======= ============ ========== ==============================================

At tt and ss_hot every figure of both runs stayed within 0.1 %. At ff_cold the two solvers took
different time points from the first nanosecond on, and the lane's ph0 edges came apart by up
to 1.3 ps. freq_error_bits0_31_ppm is read from the first and last ph0 edge of its 14 ns span,
and the last of them moved by 1.2 ps, which alone gives the 84 ppm. The vote run's steps and
latency moved by 0.4 to 0.6 % and its random offset by 9 ppm (−292 against −283 ppm), but the
settling shares moved by 6 and 15 % of their small values. With KLU in the placing run as well,
the data moved 2.2 ps earlier and the random offset came out at −310 ppm. A run may take KLU
only where every figure stays within 1 % of Sparse's and every frequency offset within 50 ppm at
all three corners, so no run takes it. KLU would have saved 15 to 21 % of the lane transient's
CPU seconds and 11 to 12 % of the vote run's, and nothing on the VCO's point runs.

5. Figures that moved
---------------------

Every figure of the blocks and lane benches at tt was compared with an unchanged run of the
previous commit at tt. The figures that moved by 1 % or more are listed below.

=============================== ========= ========= ===============================================
Figure                          Before    After     Cause
=============================== ========= ========= ===============================================
retime_phase_load_mismatch_pct  0.0824    0.0697    time points spelt 1.16n, one more time step
vco_vctrl_current_na            0.0718    0.0641    power window ends at the crossings, not samples
vco_table_drift_pct             0.604     0.620     band 8's cold and hot runs now 11.94 ns long
pl_dn_settle_pct                −4.52     −4.65     dn segment placed 3.5 ps earlier by the guess
pl_up_settle_pct                14.86     14.71     the phase-loop run at a vctrl 0.3 mV away
start_phase_ui                  −0.053    +0.018    the model's phase at ready (below)
vco_table_runs                  17        10        runs not repeated
=============================== ========= ========= ===============================================

The phase at which the model's bang-bang loop stands at ready is where its dither happens to be
after the lock window. The lane's operating point now tunes from the memo's runs, so the
phase-loop run's vctrl moved by 0.3 mV and its random-vote offset from −827 to −833 ppm at tt,
and the model's phase at ready moved by 0.07 UI within its dither of 0.18 UIpp.

The lane starts from that phase, and its walk and margin follow it. The table below compares the
clean-clone sign-off of commit ee54799 with that of 516c4e0.

=========================== ======================= =======================
Lane figure                 516c4e0 (tt, ss, ff)    ee54799 (tt, ss, ff)
=========================== ======================= =======================
start phase (UI)            −0.053, −0.077, −0.070  +0.018, −0.078, +0.041
mean f, bits 0-31 (ppm)     −3956, −2238, −6171     −1818, −2668, −2948
phase at bit 32 (UI)        +0.049, −0.075, +0.110  +0.033, −0.061, +0.083
dither (UIpp)               0.161, 0.177, 0.195     0.126, 0.187, 0.195
sampling margin (UI)        0.329, 0.347, 0.300     0.380, 0.324, 0.311
model's margin (UI)         0.350, 0.345, 0.357     0.416, 0.345, 0.374
model_margin_agrees (%)     6.4, 0.6, 18.8          9.5, 6.4, 20.2
=========================== ======================= =======================

The model's margin stays near half its eye width because the model does not walk, while the
lane walks late by 2000 to 6000 ppm in its settling bits from either start (design review R23).
The row therefore holds or fails with the start phase, and at ff_cold it now misses its 20 % by
0.2 %, so it stands in signoff/pending. The run of dbbb223, with KLU in the phase loop, started
ff_cold at −0.047 UI and gave 37.7 %. Every eye height, eye width, bit count and energy moved by
less than 1 %, and every other row of the specification still holds at every corner.

6. CPU and wall time
--------------------

The clean-clone run of ``.ci/run`` on commit ee54799 took 87 minutes on 8 cores, 47 for the
benches of okapi.toml and 39 for its planted faults, against 114 to 127 minutes before and an
aim of 30. The whole sign-off took 20,673 CPU seconds, against about 23,700 before and an aim
of 12,000. Both aims are missed and stand in signoff/pending. The datasheet (Section 9) gives
every bench's CPU and wall seconds from that run. The attempts, each recorded with its figure, are these.

1. Plain decks in a pool of parallel workers, with no run made twice and ``.save`` of what is
   read. The blocks bench took 1719 to 2017 CPU s a corner (1988 to 2332 before) and the lane
   2527 to 2856 (2904 to 3060), so the CPU time fell by 10 to 15 %, but the wall time of a bench
   fell further, because its independent runs now overlap.
2. KLU on the lane and the phase loop's vote run (Section 4). It saved 22 and 7 % of those runs
   at tt, and was dropped because it moved the phase loop's figures by up to 29 % at ff_cold.
3. Order and priority. The tests and both configurations run side by side, the blocks bench
   yields to the lane and the lane to the short benches, the confirming runs start as soon as
   the fine curve is in, and the start from idle runs beside the phase loop.

What is left is serial. The lane runs the VCO's band search and confirming runs, then the
phase-loop bench, then the model's cold lock, the tuning of its start and the transient, and the
lane at tt was the longest bench of the run (2820 s of wall time): 687 s for the VCO, 737 s for
the phase loop and 1242 s for the transient, on a machine that held far more runs than cores for
most of the sign-off. At ss_hot the phase loop took 1181 s, because it needs a second vote run
(the ring still slows after the random votes).
The planted vote fault reruns the blocks bench at every
corner with two of the machine's cores given to it, so its three corners run in two waves.
The next reductions must come from the phase-loop runs themselves and from that fault.

The clean-clone run of commit 9b4ff36, which changed only the logic bench's error messages and
the docs, took 82 minutes (46 for the benches, 36 for the faults) and 20,460 CPU seconds. Every
figure in the datasheet's tables came out as in the run of ee54799 but the CPU and wall times,
which moved with the load on the machine: the whole sign-off by 1 %, single parts by up to 28 %
(the model cases at tt, 117 and 150 CPU s). The datasheet's tables now come from that run.
The clean-clone run of commit 3962d8f, which changed only how the blocks bench reads a crashed
logic case's cause, took 86 minutes (benches 46, faults 39) and 20,789 CPU seconds, with every
figure in the datasheet's tables but the CPU and wall times as in the run of 9b4ff36.

The clean-clone run of commit 3795926, the first with the votes into pn and the phase-loop bench
of doc/notes/phase_loop.rst Section 6, spent 85 minutes in the benches of okapi.toml alone, and
was stopped by hand 17 minutes into its planted faults, so it gave no verdict. Two hand runs
of the phase loop shared the machine with its first 25 minutes. The lane at ff_cold set the
benches' wall time at 4790 s, of which its phase loop took 2337 s in three runs (the placing run,
a loop run of 92 periods and its repeat with the step data moved by 0.117 UI), and the blocks
bench at ff_cold took 2286 s for the same. At that pace the vote fault's three blocks runs would
have passed the 60-minute fault time-out and the whole run the 120 minutes in which a run must
land. The phase loop's first loop run was therefore cut back to 52 periods (random 16, gaps 8,
steps 8, tail 4), which the bench lengthens only where a step has not settled, vr has not
recovered or the random offset needs more periods. The datasheet's tables come from the benches
of that run, whose every row held at every corner; its CPU totals lack the planted faults.

``make lane CORNER=tt`` in a fresh clone of commit e42782d, on an otherwise idle machine of 8
cores, took 1734 s (28.9 minutes) against the 15 minutes asked of it; the bench itself took
1729 s of wall time and 2268 CPU s. Its serial chain was the VCO's band search and confirming runs
(205 s), the start from idle beside the phase-loop run (419 s, one vote run), the tuning of the
start state (106 s) and the lane's transient (985 s). The transient is one ngspice run, so it
alone is over the 15 minutes, and the aim cannot be met while the lane checks its 127 bits in one
transistor-level run at the same time steps. Unloaded, the parts also took less CPU than in the
sign-off: the pulse run 17.8 s against 29 s, the VCO table 208 s against 231 s and the transient
984 s against 1200 s, because in the sign-off more runs share the machine than it has cores.

The landing run of commit e1b0109 spent 3983 s (66 minutes) in the benches of okapi.toml, every
row of which held, and was stopped at 7200 s in its planted faults. A run of the faults alone
(``signoff run signoff/okapi.toml --only faults`` in a clean clone of e1b0109, with a lane and a
blocks run of this section's changes sharing the machine for its last 35 minutes) shows why: the
vote fault reruns blocks at tt and ss_hot first and at ff_cold after them, and under the fault
the phase-loop bench repeated its loop run up to its limit of five. At tt it made three loop runs
of 119, 119 and 215 ns in the first 40 minutes; at ss_hot it made two (119 and 167 ns) and then
refused a dn latency of 6.18 UI below the bbpd's 7.04 UI less 0.5 UI, after 1773 s; ff_cold only
started then. So the fault alone would pass its 60-minute time-out, and with 66 minutes of
benches the run cannot land. The fourth attempt follows.

4. The phase loop off the serial chains. The blocks bench starts the phase loop from the lane's
   operating point (the band search, three fine points and the confirming runs, beside the vote
   runs that give its step guess) and finishes the VCO's characterisation beside it; the model's
   frequency scale is taken at the vctrl at which the loop ran. The lane bench runs its phase
   loop beside its start and transient, and takes the start from the logic's cold lock on a
   model whose phase loop stands in from the static vote steps and the bbpd's own latency
   (doc/notes/lane.rst Section 3). The phase-loop bench makes two loop runs at the most, in
   place of five; every corner of the design has needed one since the 52-period first run.

   Hand runs of the two benches at tt (``signoff sim signoff/okapi.toml lane --corner tt`` and
   ``... blocks --corner tt`` on the working tree after e1b0109, which shared the machine with
   the run of the faults above) took 1390 s (2495 CPU s) and 1058 s (2078 CPU s). The lane's
   transient started 350 s into the bench, where it had started after the VCO, the phase loop
   and the start (about 1250 s in a quiet run of e42782d); the blocks bench's phase loop started
   after 274 s of operating point, where it had waited for the whole characterisation. Every
   row of both benches held at tt. The phase loop's figures came out the same in both benches,
   since their decks are the same (latency 7.671 UI, steps +0.649 % and −0.721 %, random offset
   −184 ppm), and the lane's figures moved with its start: start phase +0.001 UI, 0 errors,
   margin 0.374 UI (0.375 in the run of 3795926), dither 0.083 UIpp (0.082), mean frequency
   over bits 0 to 31 −3945 ppm (−3263), model margin error 9.0 % (9.6 %).

   The clean-clone run of ``.ci/run`` on commit 312e4c7 took 5595 s (93 minutes) on 8 cores and
   ended with SIGNOFF OPEN, open only in the vote fault; every row held at every corner. The
   benches of okapi.toml took 44 minutes (2616 s, against 66 minutes in the landing run of
   e1b0109 and 85 in the run of 3795926) and the planted faults 49 (2933 s). The lane now ends
   first, at 2185 to 2314 s a corner: its operating point took 614 to 826 s, the start from idle
   with the VCO table, the cold lock and the start state 333 to 444 s, and its transient 1000 to
   1282 s, with the phase loop (731 to 903 s) beside all but the start from idle.
   The blocks bench ends the stage at 2542 to 2608 s, because at niceness 10 it waited 1385 to
   1729 s for its operating point (295 to 413 CPU s) while the lanes, offsets and vco_band ran
   first; its phase loop then took 745 to 1040 s. The sign-off took 25,310 CPU s: 17,828 in the
   benches, 7164 in the faults and 317 in okapi_vco.toml. Under the vote fault blocks stopped
   at every corner, at tt after the two loop runs (1248 s), at ss_hot on the latency floor
   (1340 s) and at ff_cold with a run shorter than its data (1676 s, started after tt), so the
   fault stage ended at 2933 s, within the 60-minute time-out. The blocks bench's priority is the
   next lever on the benches' wall time, and the vote fault's two waves of blocks on the
   faults'; the 30-minute aim is still missed (signoff/pending, ci_time).

   A second clean-clone run of ``.ci/run``, on commit bedeaf1 (the records above, with the
   benches of 312e4c7), took 5216 s (87 minutes): 35 minutes in the benches (2088 s) and 51 in the
   faults (3082 s), with SIGNOFF OPEN on the vote fault alone and the same stops under it at
   every corner. The two runs differ by 6 minutes in the benches and 2 in the faults with the same
   code, which is how much the machine's load moves them.

   The clean-clone run of ``.ci/run`` on commit 5da3e4a, which added the spread-spectrum cases
   to blocks and logic and a second logic fault, took 3165 s (53 minutes) on 8 cores and ended
   with SIGNOFF OPEN on the vote fault alone, with the same stops under it at every corner. The
   benches of okapi.toml took 23 minutes (1357 s) and the faults 30 (1783 s). The sign-off
   took 13,911 CPU s: 9478 in the benches, 4270 in the faults and 164 in okapi_vco.toml. The
   decks and circuits of blocks and lane were those of 312e4c7 and gave the same figures, yet
   each part took about half its CPU seconds there (the lane's transient 444 to 564 CPU s
   against 940 to 1147, the blocks bench 1046 to 1176 against 1992 to 2259), so the machine
   that ran it was about twice as fast. The seven model cases of blocks, three of them new, took
   117 to 121 CPU s and 47 to 49 s of wall time at each corner. Against the aims this run still
   misses both the 30 minutes and the 12,000 CPU s, and on two cores of the same speed its
   CPU seconds alone would take 116 minutes, close to the 120 in which a run must land
   (signoff/pending, ci_time).

5. Fewer devices, one count of runs and shorter runs (Section 7). The sign-off evaluates the
   PSP models of the same devices again and again, so the fifth attempt cuts the devices that
   every VCO run carries, the runs that share a core, the processes that parse the same VCO
   deck, and the lane's simulated bits.

7. Fewer devices and one count of runs
--------------------------------------

7.1 The merged extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

Most of every transient that holds the VCO is spent evaluating its PSP transistor models, so its
cost follows the device count. Magic's extraction keeps each finger as its own device: 422
transistors, 9 rppd resistors and 1400 wiring capacitors. ``make merged`` draws the VCO,
extracts it with ``signoff extract`` and folds exactly parallel transistors into one device with
m=N (okapi/merge.py), which leaves 325 transistors. Two transistors are folded only where the
model, all four nodes in order and every instance parameter are equal, so end fingers, whose
drain and source areas differ, stay apart. Every capacitor and resistor is kept as extracted.
The ng=N form is not used, because it changes PSP's finger geometry and moved the ring's
frequency by 0.9 %. The merge refuses a missing file, a line it cannot read and an extraction
older than its GDS. Both configurations sign off on build/merged/vco.spice through the
``extracted`` key, and hand runs read the same file. The whole chain takes about 2 s.

The table below compares the two netlists on the decks of the vco bench of okapi_vco.toml
(clean-clone run of 5da3e4a), each pair started together with only the VCO's subcircuit
swapped.

========= ========== ========================== =========================== ============= ===========
Corner    Deck pairs CPU, merged over Magic's   Time points                 Largest node  Largest
                                                                            difference    frequency
                                                                                          difference
========= ========== ========================== =========================== ============= ===========
tt        5          0.723 (0.655 to 0.780)     identical                   0.151 µV      0.003 ppm
ss_hot    6          0.731 (0.644 to 0.877)     identical                   0.140 µV      0.003 ppm
ff_cold   5          0.730 (0.632 to 0.942)     up to 0.31 fs apart         1.146 µV      0.003 ppm
========= ========== ========================== =========================== ============= ===========

``signoff run signoff/okapi_vco.toml`` on the merged netlist passed, and its band centres
(0.516026, 0.45585 and 0.569991 at tt, ss_hot and ff_cold), vote imbalances, area and wiring
capacitance equal those of the run of 5da3e4a. The vco_band crossings at tt (``signoff sim``) were
unchanged too. The kit scales a device's random threshold and mobility terms by 1/sqrt(m), as
for N fingers, but not its 4 nm spread of w and l. No VCO row simulates mismatch today.

Two failures were met while building it.

* With ``extracted`` set, ``signoff extract`` wrote the configuration's own netlist to
  build/extracted in place of Magic's, so the merge would have read its own output. The Makefile
  therefore extracts with the variable vco_netlist of okapi_vco.toml set empty.
* Under the planted missing via, ``signoff extract`` refuses the layout, because it no longer
  matches the schematic, so a fault build of ``make merged`` failed and the sign-off counted the
  fault as not caught. That fault's build now redraws the layout and deletes the clean merged
  netlist, so nothing in the copy can simulate it, and lvs catches it as before ("110 nets in
  the layout, 109 in the schematic"). The vote fault's build is ``make merged``, which redraws,
  extracts and merges its faulted VCO. tests/test_merge.py applies the vote patch to a copy,
  runs ``make merged`` there and finds the leg reference at l = 5u (0.5u in the clean copy).

7.2 One count of runs
~~~~~~~~~~~~~~~~~~~~~

Section 2 describes the shared count. It was checked with the count set to three
(``OKAPI_WORKERS=3`` and a folder of its own) on ``signoff sim`` of offsets and vco_band at tt
side by side, with a watcher that counted the benches' ngspice processes once a second.
Fourteen bench processes shared the three slots, and in 165 samples no more than three of their
ngspice runs were seen at once (three in 143 samples). The benches passed in 126 s and 167 s of
wall time. A first attempt stopped in vco_band, because its deck was being changed at that
moment, and the rerun passed. tests/test_spice.py runs three processes wider than the count,
a killed holder, a waiter of higher priority behind an older one of lower priority, and a
garbled OKAPI_WORKERS.

7.3 The VCO's points in one session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Frequency points of the VCO that are asked for together share one ngspice session, grouped by
band within one temperature and at most four to a session, so that the eleven points of the fine
curve end no later than as single runs. vco_freq.sp takes its points from the include
vco_freq_points.spice (output files, band codes, vctrl, up and dn votes and stop times). For each
point it sets the sources with ``alter``, runs ``tran`` and writes ``v(o0)`` to that point's own
file. Each ``tran`` solves its initial point again under the ring's ``.ic``, so a point in a
session gives the same waveform as a deck of its own. Six points over two bands, with votes in
both orders, were bit-identical to their own runs, and over the 31 points of the tt
characterisation no frequency moved by more than 0.0013 ppm. In a blocks run at tt beside the
old code (``signoff sim``, the extraction of 5da3e4a), every figure stayed the same but
vco_drift_pct, which moved by 1.3e-6 of its value. The band search, the confirming runs and the
start runs each wait for the run before, so they stay single runs.

The saving is small. Loading and expanding the deck costs about 1.1 s a process here, against 10
to 15 s for a point, and the four VCO frequency accounts of that blocks pair fell from 382.9 to
359.0 CPU s (blocks as a whole from 932.2 to 900.5), within the ±9 % by which the unchanged
accounts moved between the two runs.

Two failures were met. ngspice does not index a vector of one value, so every list ends in an
unused zero. ``compose ... values 0 1 -1 0`` reads "1 -1" as a difference, which dropped the
votes (−6486 ppm on an up-vote point against its own run), so the include writes separate up and
dn lists of 0 and 1.

7.4 The lane's length
~~~~~~~~~~~~~~~~~~~~~

The lane's transient simulated 192 bits from the first launch, where its check needs 32 settling
bits, 127 checked bits and the demux's latency. Cut short at every bit count, the outputs of the
lane transients of the run of 5da3e4a gave every figure exactly down to 171 bits at all three
corners, and at 170 the received words no longer covered the checked span, because the word
that holds the last checked bit leaves the demux 11.6 UI after that bit. The transient now ends
175 bits after the first launch (32 + 127 + 16), which keeps two words of latency.

7.5 Not tried
~~~~~~~~~~~~~

An open-loop vote-response bench on the VCO alone, in place of the closed-loop phase-loop run,
was not built or tried.

7.6 The clean-clone runs
~~~~~~~~~~~~~~~~~~~~~~~~

``make lane CORNER=tt`` in a fresh clone of commit 31efa1d, on an otherwise idle machine of 8
cores, took 641 s, of which the bench took 636 s of wall time and 1186 CPU s. Its transient took
467 s and the phase-loop run beside the start and transient 310 s. The same command took 1734 s
in the clone of e42782d (Section 6).

Two clean-clone runs of ``.ci/run`` were made with these changes. The first, on commit 6a8c57a,
took 2811 s and ended with SIGNOFF FAIL, because model_margin_agrees came out at 20.27 % at
ff_cold (doc/notes/lane.rst, Section 6). Its sign-off took 11,486 CPU s, 18 minutes in the
benches of okapi.toml (1074 s) and 29 in its planted faults (1711 s). The second, on commit
7131eee, which lists that row in signoff/pending and changes nothing else, took 2922 s (49
minutes) and ended with SIGNOFF OPEN, open in that row and the vote fault. Every figure of its
results tables equals the first run's, and its sign-off took 12,492 CPU s: 8425 in the benches,
3958 in the faults and 109 in okapi_vco.toml, with 20 minutes in the benches (1228 s) and 28 in
the faults (1667 s). The two runs differ by 9 % in CPU seconds with the same circuits and
decks, and the logic and flow benches, which run no ngspice, moved by as much (logic 120
against 145 CPU s, flow 587 against 658), so the machine's own speed moved between them. The
datasheet's tables come from the second run.

The table below compares the second run with the run of 5da3e4a (Section 6), in CPU seconds.

====================================== ================ ================
Part                                   5da3e4a          7131eee
====================================== ================ ================
blocks, a corner                       1046 to 1176     973 to 1107
lane, a corner                         1404 to 1548     1217 to 1298
lane's transient                       444 to 564       449 to 526
VCO operating point in blocks          167 to 228       131 to 176
vco_band, a crossing                   37 to 61         28 to 49
benches of okapi.toml                  9478             8425
planted faults of okapi.toml           4270             3958
okapi_vco.toml                         164              109
sign-off in all                        13,911           12,492
CI's wall time                         3165 s           2922 s
====================================== ================ ================

The sign-off is within the bar of 16,000 CPU s and CI within the bar of 50 minutes, but the run
misses the aims of 12,000 CPU s (by 4 %; the first run met it at 11,486) and of 30 minutes, and
both stand in signoff/pending. On two cores of this speed its 12,492 CPU s alone would take
104 minutes. The planted faults set most of the wall time. The vote fault reruns blocks, which
stops in its phase loop at every corner (signoff/pending), and signoff gives each of the four
faults two of the eight cores, so blocks ran at tt and ss_hot side by side (704 and 741 s) and
at ff_cold after them (954 s) while most of the machine stood idle.

Against the run of 5da3e4a, every row's figure stayed within 1 % and every frequency offset
within 50 ppm, except those below. At ss_hot the model's bang-bang loop stood at ready at the
same phase as before, and every lane figure came out the same to six digits. At tt and ff_cold
the model's parameters moved by 1e-9 to 2e-5 of their values (the merged netlist's
frequencies, within 0.003 ppm, and the start run, by 2e-5), its phase at ready moved within its
dither, and the lane, which starts there, moved with it (doc/notes/lane.rst, Section 6).

=============================== ======================== ======================== ========================================
Figure                          5da3e4a (tt, ss, ff)     7131eee (tt, ss, ff)     Cause
=============================== ======================== ======================== ========================================
model_margin_agrees (%)         8.98, 11.35, 17.74       15.64, 11.35, 20.27      start phase within the model's dither
model_eye_agrees (%)            2.92, 6.96, 1.09         3.32, 6.96, 1.35         the lane's eye 0.4 % lower from that start
lane start phase (UI)           +0.001, −0.027, −0.007   −0.007, −0.027, −0.002   the model's phase at ready
mean f, bits 0-31 (ppm)         −3945, −3632, −4953      −4505, −3632, −5071      the lane's walk from that start
jtol_10mhz, stretch (UIpp)      0.629, 0.668, 0.596      0.629, 0.655, 0.608      trials near the search's edge
pl_dn_settle_pct at ff_cold     −1.31                    −1.42                    8 % of a 1.3 % settle share
pl_random_offset_ppm at ff_cold −292                     −282                     within 50 ppm
=============================== ======================== ======================== ========================================

The jitter-tolerance search decides each trial by pass or fail over 262,144 bits, so a change
of the model's parameters in their eighth digit can flip a trial at the edge of the tolerance. model_margin_agrees
at ff_cold missed its 20 % and stands in signoff/pending until the lock point is measured on
transistors (design review R26 and R28).

7.7 The run with the phase loop on a settled ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` on commit c30c1b9, whose phase-loop bench reads f0 on a
settled ring and lets the vote fault's blocks runs finish (doc/notes/phase_loop.rst, Section 8),
took 3755 s (63 minutes) and ended with SIGNOFF PASS for both configurations. The benches of
okapi.toml took 26 minutes (1588 s) and its planted faults 36 (2138 s). The sign-off took 13,659
CPU s: 8640 in the benches, 4908 in the faults and 111 in okapi_vco.toml, against 8425, 3958 and
109 in the run of 7131eee (Section 7.6). It stays within the bar of 16,000 CPU s and misses the
aim of 12,000, and CI misses both the bar of 50 minutes that the sign-off's CPU work set and the
aim of 30 (signoff/pending, cpu_budget and ci_time). On two cores of this speed its 13,659 CPU s
alone would take 114 minutes.

The time went to three places.

* The vote fault's blocks runs now reach the model at every corner, each with two loop runs of
  the phase loop (774, 767 and 988 CPU s at tt, ss_hot and ff_cold) where the earlier bench
  stopped after one or two. They took 1441, 1360 and 1626 CPU s and 980, 1001 and 1147 s of
  wall time, tt and ss_hot side by side and ff_cold after them, against 704, 741 and 954 s of
  wall time in the run of 7131eee, which stopped in the phase loop.
* At ff_cold the clean phase loop's first loop run found the gap before the dn votes 58 ppm off
  f0 (50 allowed) in blocks and in the lane, and made a second loop run with 20-period gaps:
  772 and 800 CPU s against 370 and 345. The lane's phase-loop run beside its transient then
  took 843 s of wall time, longer than the transient (461 s), and the lane 1131 s in all.
* The placing run is 14 ns longer (28 ns), which adds about 12 % to each loop run.

The phase loop at tt and ss_hot, with one loop run each, took 328 and 311 CPU s in blocks and 346
and 311 in the lane, against 350, 301, 310 and 282 before.

A second clean-clone run, on commit cfdec9c, which adds only notes, the records above and the
print of signoff/pending at the end of ``.ci/run``, took 3582 s (60 minutes) and 13,174 CPU s
(benches 8227, faults 4838, okapi_vco.toml 110), ended with SIGNOFF PASS for both configurations
and printed the pending list. Every design figure of the datasheet's tables came out as in the
run of c30c1b9; only CPU and wall times moved. The datasheet's tables stay those of c30c1b9.

7.8 The run with the phase loop side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` on commit 8f7d34f, with an empty HOME on an otherwise idle
machine of 8 cores, took 1945 s (32 minutes) and ended with SIGNOFF PASS for okapi_vco.toml and
SIGNOFF OPEN for okapi.toml, whose only open rows are the half-rate rows that are not built. The
benches of okapi.toml took 1046 s and its planted faults 873 s, against 25 and 34 minutes in the
run of 5de4a7c. The sign-off took 11,202 CPU s (benches 7464, faults 3650, okapi_vco.toml 87)
against 13,775, within the aim of 12,000. All four faults of okapi.toml were caught, the vote
fault at ss_hot as before.

The phase loop made one round of two segment runs after its placing run at every corner, clean
and under the vote fault (doc/notes/phase_loop.rst, Section 10). It took 192 to 244 CPU s in
blocks and 212 to 270 in the lane, against 256 to 665 and 254 to 678, and 217 to 276 s of wall
time against 269 to 787. Under the vote fault it sized its step segments at 32 periods from the
faulted static steps and took 347 to 418 CPU s and 236 to 285 s, so each corner's blocks chain
took 431 to 455 s of wall time against 762 to 1,140 s in the run of a2e2323.

The benches' stage now ends with the lane and blocks at ss_hot (1020 and 1043 s). Blocks still
waits 656 to 743 s for its VCO operating point (89 to 123 CPU s), because the lane's runs take
the machine's slots first, and the stage holds 7464 CPU s, which 8 cores need at least 933 s to
run. The 30-minute aim is missed by about two and a half minutes (signoff/pending, ci_time).

A second clean-clone run, on commit 2e2167d, which adds only the records of the run above, took 2345
s (39 minutes) and 13,098 CPU s (benches 8259, faults 4746, okapi_vco.toml 93) with the same
verdicts, every design figure as before and all four faults caught. Its benches took 1160 s and its
faults 1161 s. Every part took more CPU: the logic bench, which runs no ngspice, 121 against 111 s,
the clean phase loop in blocks 260 to 326 CPU s against 192 to 244, and the vote fault's phase loop
438 to 646 against 347 to 418, so its blocks chain took 527 to 624 s of wall time. No other run of
the project shared the machine, so the slowdown is taken to be the host's. The sign-off's CPU
seconds therefore vary by about 17 % between runs of the same benches, and the second run lies 98
CPU s above the 13,000 that the first run met.

A third clean-clone run, on commit 07990e6, which shares the ring kick and the .ic writer between
the benches without changing any deck, took 2051 s (34 minutes) and 11,518 CPU s (benches 7843,
faults 3586, okapi_vco.toml 88), with the benches' stage at 1133 s, the faults at 896 s, the same
verdicts and figures, and all four faults caught.

7.9 The run with the half-rate model cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` on commit d18fdcd, which adds the half-rate mode to the logic,
the bit-by-bit model and the AMI model, took 2089 s (35 minutes) with an empty HOME on an
otherwise idle machine of 8 cores. okapi_vco.toml gave SIGNOFF PASS, and okapi.toml gave SIGNOFF
OPEN, whose only open rows are the seven rows of the 1 Gb/s lane, which is not built. The benches
of okapi.toml took 1139 s and its planted faults 925 s. The sign-off took 11,956 CPU s (benches
7835, faults 4030, okapi_vco.toml 91), within the aim of 12,000 by 44 s.

The blocks bench now runs eleven model cases with the logic, four of them at 1 Gb/s, and the
tolerance and AMI comparison at both rates. Its model cases took 172 to 183 CPU s against 104 to
108 in the run of 8f7d34f, and 55 to 98 s of wall time against 41 to 99, as the cases run in
parallel workers. The whole blocks bench took 953 to 1074 CPU s
against 806 to 947, and under the vote fault 1032 to 1256 against 977 to 1134. The logic bench,
with five half-rate cases more, took 181 CPU s against its budget of 180 (signoff/pending,
cpu_budget). The lane bench is unchanged and took 1131 to 1282 CPU s.

Under the vote fault the half-rate cases fail too: rate_change_lock at 64 µs at tt and ff_cold,
and half_wake_lock at 64 µs at ff_cold, beside wake_lock at 64 µs at ss_hot. The fault therefore
fails a row of the specification at every corner, though no one row at all three
(signoff/pending, review_vote_fault_row).

7.10 The run with the 1 Gb/s lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``.ci/run`` on commit b27e7c4, which adds the bbpd's rate input, its
half-rate bench and the 1 Gb/s lane transient, took 2167 s (36 minutes) with an empty HOME on an
otherwise idle machine of 8 cores, and both configurations gave SIGNOFF PASS. The benches of
okapi.toml took 1229 s and its planted faults 917 s. The sign-off took 12,765 CPU s (benches
8753, faults 3925, okapi_vco.toml 87), under the bar of 16,000 and 765 s over the aim of 12,000.

The lane bench runs the 1 Gb/s transient beside the 2 Gb/s one, from the same block runs, and
took 1472 to 1771 CPU s and 997 to 1194 s of wall time a corner, against 1131 to 1282 CPU s and
857 to 990 s in the run of d18fdcd. The 1 Gb/s transient took 454 to 612 CPU s, 1572 in all,
against the plan's 2,700, and 462 to 622 s of wall time, about 1.7 times the 2 Gb/s transient's
266 to 339 CPU s. The blocks bench, with the half-rate vote deck beside the other digital
decks, took 877 to 1011 CPU s, and the benches' stage now ends with blocks at ss_hot (1226 s),
which waits 898 s for its VCO operating point behind the lane's runs.
