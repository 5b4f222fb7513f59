Bang-bang phase loop: vote steps, offset and latency
====================================================

1. Bench
--------

benches/blocks/phase_loop.py runs the proportional path of the phase loop on transistors. The
ring VCO and clkbuf drive eight slicers, retime and bbpd, and the four vote pairs of bbpd switch
the VCO, wired exactly as in rx_lane. vctrl is held by a source at the given value, so the
integral current of the pump is taken by that source and only the proportional path moves the
frequency. The bias block feeds ib_vco and vc_mid from the bench's 50 uA as in the lane, and the
band bits and en are logic sources behind 100 Ohm. The ring starts from the .ic kick of the VCO
bench.

The data is a differential bench source behind 277 Ohm on each side (the ctle load resistor),
0.2 V peak to peak differential around 0.85 V, with 80 ps ramps. Every net carries the wire
loads of rx_lane. The blocks that only load the loop are replaced by their input capacitance,
as listed below.

============  =====================  ==========================================
Net           Block left out         Added capacitance
============  =====================  ==========================================
up0..dn3      cp vote gating         3 fF each
ph0..ph7      div4 phase buffer      2 fF each
d0..d3        demux flop inputs      2 fF each
============  =====================  ==========================================

Three ngspice runs are made from the plain decks benches/decks/phase_loop_place.sp and
phase_loop_votes.sp, all with a 20 ps largest time step and ngspice's default solver. KLU took
the loop run at tt from 452.6 to 421.2 CPU s and moved no figure by more than 0.002 %, but at
ff_cold (band 3, vctrl 0.615734 V) it moved the random-vote offset from -570 to -733 ppm, the up
step from 0.860 to 0.819 % and f0 by 0.05 %, and the ring's periods differed by 0.01 % before
the first vote (doc/notes/benches.rst, Section 4).

The placing run (28 ns) starts the ring from its .ic kick with the data held high. Its last 8 ns
give the ring period, the edge samples ahead and the voltage of every node of the deck at its
end, the internal nodes of vco, clkbuf, the slicers, retime, bbpd and bias included (about 500
nodes). The ring has then settled within 5 ppm of its free-running frequency (Section 8). The two
segment runs below start at once from that state, each node in the deck's .ic, so they continue
the placing run's ring on its own grid. A restart at tt put the ring's edges within 0.07 ps of
those of one run through the same span (Section 10). The data begins 0.5 ns after the placing
run's end on a ph1 edge sample, and the UI is a quarter of the placing run's period. Each segment
run's ring edges are read on from the placing run's, so f0 is read over the two periods before
its first data edge as before.

==========  ===========================================================
Run         Segments
==========  ===========================================================
random_up   random, gap, up, gap
dn          dn, tail
==========  ===========================================================

========  ==========  ===================================================================
Segment   Periods     Data
========  ==========  ===================================================================
random    16 to 64    1010, every edge 0.25 UI early or late, one of each in every pair of
                      edges in a fixed-seed order, so every period holds two up and two dn
gap       8 or 20     held high
up        8 or 32     1010, every edge 0.33 UI ahead of its edge sample
dn        8 or 32     1010, every edge 0.33 UI behind its edge sample
tail      4           held high
========  ==========  ===================================================================

The up step is read after the random votes and a gap, in the order the serial loop run of the
earlier bench used, and the dn step on a quiet ring. The first round of runs takes the first
length of each segment, except that both step segments start at their longest when the settle
allowance of either static step (Section 2) lies below 300 ppm. An 8-period step segment drifted
by 83 to 230 ppm within its fitted span on the clean and the faulted ring alike (Sections 8.2 and
8.3), so a weak ring's allowance of 50 to 110 ppm needs the longer span. A second round, the
last, repeats only the run whose segments the first found too short, with them at their longest
(Section 2).

The data of the up and dn segments follows the ring at the static step of four votes that the
VCO bench's vote runs measure (0.7 % each way in a hand run that is given none). The data's rate
changes four periods after the segment's first edge, about when the ring follows its votes, and
changes back four periods after the segment's last edge. The edges therefore keep their lead
while the ring gains or loses phase through a long run of one sign. A random vote that differs
from the one its data was built for, or an edge outside 0.03 to 0.47 UI of its sample on the side
its data was built for, fails the bench: it is not moved and run again.

2. Figures
----------

Every ring edge (o0..o7 rising through vdd/2) is compared with its place on the grid of the
placing run. A straight line fitted to that deviation over a span gives the mean frequency
there. The spans are found from the votes themselves, sampled in the middle of every vote_clk
period. The figures are defined in the following table.

=====================  ===================================================================
Figure                 Definition
=====================  ===================================================================
pl_f0_mhz              mean frequency over the two periods before the first data edge
pl_random_offset_ppm   mean frequency over the random periods from the later of five
                       periods and vr's settling (below) after the first random vote, over
                       f0, minus 1
pl_up_step_pct         mean frequency over the second half of the up periods, over f0,
                       minus 1
pl_dn_step_pct         the same for dn
pl_vote_step_pct       half the difference of the up and dn steps, the part that follows
                       the vote's sign
pl_common_pct          half their sum, the part common to both signs
pl_latency_ui          from an edge sample (the clock crossing at an edge slicer's pin) to
                       the time at which the half-difference of the up and dn responses
                       reaches half of pl_vote_step_pct, less 1.5 UI for the four slices
pl_up_latency_ui       the same for the up response alone, to half of the up step
pl_dn_latency_ui       the same for dn
pl_bbpd_latency_ui     the bbpd's own vote latency (bbpd_latency_ui of the digital bench),
                       against which the latency is held
pl_up_settle_pct       change of frequency from the first to the second half of the up
                       step's span, as a share of the step
pl_dn_settle_pct       the same for dn
pl_random_start_ui     from the first random vote to the start of the offset's span
pl_random_span_ui      length of the offset's span
pl_gap_offset_ppm      mean frequency over the gap before the up votes, against f0
pl_gap2_offset_ppm     the same for the gap after the up votes
pl_up_periods          periods of the up run of votes
pl_dn_periods          the same for dn
pl_runs                ngspice runs of the bench: the placing run and the segment runs
=====================  ===================================================================

A response is the ring's frequency against f0 over one ring period, from each phase's rising
edge to its next, read from the segment's first edge sample on. The up and dn responses are
lined up on their first edge samples, and half their difference cancels every term that the two
signs share, whatever its size. The latency is the time at which a response reaches half its
settled step. For a ring that follows its votes after a pure delay this is that delay, and for a
ring that then follows through a first-order lag it adds about 0.7 of the lag. The earlier
definition, the crossing of the settled step line with the level before it, adds the whole lag,
and it read a term common to both signs as latency (Section 8). The four edge samples of a period
come 0, 1, 2 and 3 UI after the first and their votes act together, so the figure is less 1.5 UI,
the delay that a model with one delay per vote and an immediate step needs. The latency must not
lie below the bbpd's own vote latency less 0.5 UI, since the bbpd's figure runs from the data
sample, half a UI before the edge sample.

The ring takes a few periods to follow a change of its control current, so the steps are taken
over the second half of each segment. A step still moves when its frequency changes from the
first to the second half of that span by more than a tenth of the static step of its sign,
which the bench is handed, or by more than 50 ppm, whichever is larger. The allowance is about
680 to 840 ppm on the clean ring (doc/datasheet.rst, Section 8), and 50 ppm on a ring whose
static steps are below 0.05 %. The gap before the up votes must be back at f0 before the up
step is read: the mean frequency over its last two periods before the up segment's first data
edge must lie within 50 ppm of f0. The dn step has a run of its own, so no gap precedes it, and
the gap after the up votes and the tail are read as the ring's recovery alone. Data edges move the ring a little of their own, about 150 ppm at tt in the
period before the first vote of a segment, so the gap is read before them. vr, the gate node of
the vote legs, is kicked by the vote lines, and the random offset is read only once vr has
settled: its one-period means over the random periods stay within 0.5 mV of their mean over the
last four, from the period on which the offset's span starts, and at the earliest five periods
after the first random vote, the ring's own lag to its votes. The span must then hold eight
periods. vr still moves when the mean over the last four periods lies more than 0.25 mV from the
mean over the four before them.

When a step still moves, the gap has not come back to f0 or vr has not settled, the run that
holds the segment is made again with each of those segments at its longest (step segments 32
periods, gap 20), the random segment long enough for its wait, eight periods and two more. There
is no third round. A ring that moves the wrong way (a crossed vote leg) is returned with its
signs, so that the model rows show it.

A run also fails, rather than giving figures, when a vote comes outside the three segments, when
up and dn are high together or a vote is sampled between logic levels, when a different number
of data edges reaches the slicers than was sent, or when a response never reaches half its step.
The VCO instance and node names are kept in one place at the top of the bench (VCO_INSTANCE and
VOTE_REFERENCE), and the deck's save list is tested against them. Sections 3 to 7 describe the
bench as it was before Section 8, with its earlier rules.

3. Results
----------

The figures below are schematic results of hand runs of ``python3 benches/blocks/phase_loop.py
CORNER`` on spice/vco.sp of md5 75a8861293c8b381154be212d2bae8dd, made with eight-period step
segments and the random offset read from the second random period on, before the changes of
Section 6. Each took band and vctrl from
``benches.blocks.vco.lane_operating_point`` at its corner, and each loop needed two ngspice
runs (the random votes stayed on their data in the first loop run). tt and ss_hot ran side by
side, then ff_cold. The CPU seconds are those of the two phase-loop runs and, apart, of the
operating point.

=============================  ==========  ==========  ==========
Figure (schematic)             tt          ss_hot      ff_cold
=============================  ==========  ==========  ==========
band, vctrl (V)                8, 0.5985   13, 0.5612  5, 0.6166
pl_f0_mhz                      499.500     499.071     499.257
pl_up_step_pct                 +0.727      +0.518      +0.864
pl_dn_step_pct                 -0.754      -0.471      -0.932
pl_random_offset_ppm           -655        -553        -734
pl_latency_ui                  22.3        27.3        18.8
latency, up and dn (UI)        19.5, 25.1  20.4, 34.2  18.1, 19.4
f change in step span, up      +11.4 %     +25.6 %     +0.0 %
f change in step span, dn      +12.7 %     +31.3 %     +0.2 %
quiet after random votes       -757 ppm    -409 ppm    -983 ppm
quiet after up votes           +0.691 %    +0.611 %    +0.676 %
runs                           2           2           2
CPU s, phase-loop runs         396         339         432
CPU s, operating point         136         163         150
=============================  ==========  ==========  ==========

The random offset exceeds 500 ppm at all three corners, although every random period held two
up and two dn votes. The ring ran 553 to 734 ppm slow under them and stayed slow for about two
periods after them. The up and dn steps differ by 3.7 % (tt), 9.0 % (ss_hot, 9.9 % of the dn
step) and 7.9 % (ff_cold) of the up step, within 10 %. At tt and ss_hot the frequency still
moved by 11 to 31 % of the step within the second half of the eight vote periods, which these
hand runs were refused for before ``measure()`` came to report it instead. The up latency of 18 to 20 UI is about three times the vote latency of
bbpd alone (6.3 to 7.0 UI, doc/notes/digital.rst), because the ring follows a change of its
control current only after a period and then with a time constant of one to two periods. The
dn latency is taken against the gap after the up votes, in which the ring was still about one
full step fast, so it comes out too long at tt and ss_hot, and pl_latency_ui with it. The up
latency, taken after a gap in which the ring had come back to within 0.1 %, is the better
figure there.

The VCO bench's static four-vote steps on the same VCO are +0.793 and -0.797 % (tt), +0.601 and
-0.607 % (ss_hot) and +0.884 and -0.892 % (ff_cold), from doc/notes/vco.rst. At ff_cold, where
the ring had settled, the steps under real vote pulses agree with them within 3 % (up) and 5 %
(dn). At tt and ss_hot they fall short by about what the ring still had to move.

The table below gives the ring frequency at tt in each vote period of the up segment and the
gap after it, against the quiet ring from 12 to 16.5 ns, which shows that lag. Each row starts
at a vote_clk edge, and its votes act from about 0.2 ns after it.

=========  ===========  =====================
Period     Votes        f against f0 (%)
=========  ===========  =====================
1          up           -0.015
2          up           +0.175
3          up           +0.440
4          up           +0.633
5          up           +0.729
6          up           +0.759
7          up           +0.785
8          up           +0.796
9          none         +0.857
10         none         +0.708
11         none         +0.414
12         none         +0.211
=========  ===========  =====================

The solver's tolerance moves the figures little. Two runs on an earlier VCO that differed only
in reltol (1e-3 and 3e-3) gave random offsets 33 ppm apart, steps 0.001 %-points apart and
latencies 0.06 UI apart.

4. Design failures
------------------

Each failure met while the bench was brought up is described below with its cause and fix.

Vote legs that switch differently (VCO of md5 155057cc)
   On the VCO in place before the vote legs were steered, the loop run at tt (band 6,
   0.6234 V) and ss_hot (band 9, 0.6235 V) gave the figures below. They are hand runs of
   ``python3 benches/blocks/phase_loop.py CORNER BAND VCTRL`` on an earlier form of the bench,
   which sent the random segment first and took its offset from the phase between the quiet
   spans around it. Each took three ngspice runs, because the random votes walked the ring off
   the data in the first loop run.

   ============================  ============  ============
   Figure (schematic)            tt            ss_hot
   ============================  ============  ============
   pl_f0_mhz                     503.43        495.20
   pl_up_step_pct                +0.621        +0.516
   pl_dn_step_pct                -1.128        -1.002
   pl_random_offset_ppm          -6529         -6457
   pl_latency_ui                 9.01          9.16
   latency, up and dn (UI)       10.23, 7.78   9.48, 8.83
   quiet f after votes vs f0     -0.74 %       -0.82 %
   CPU seconds                   569           554
   ============================  ============  ============

   Every random period held two up and two dn votes, which leave the number of sinking legs
   unchanged, yet the ring ran 0.65 % slow, about one full vote, and the dn step was almost
   twice the up step. The static votes of the VCO bench gave +0.691 % and -0.690 % at tt
   (doc/notes/vco.rst), so the difference comes from the switching. The quiet ring after the
   votes also stayed 0.7 to 0.8 % below its frequency before them. That is finding R11 of the
   design review: each up leg sinks until its vote comes and each dn leg sinks only with its
   vote, so the two signs switch differently, and a model built from static steps cannot show
   it. The fix lies in the VCO (both vote signs steered alike, each leg between the control
   node and a dummy).

Ring slow to follow the votes (VCO of md5 f105360e and 75a88612)
   With the vote legs steered, the loop run at tt (band 7, 0.620 V) with five-period up and dn
   segments, a hand run of ``python3 benches/blocks/phase_loop.py tt``, gave +0.452 % and
   -0.518 % over periods 2 to 5 of each segment, a latency of 14.0 UI (up) and 22.5 UI (dn), and
   a quiet ring 0.86 % fast two periods after the up votes had ended. At ss_hot (band 13,
   0.5454 V) the dn step came out as -0.006 %. A run that also recorded the VCO's inner nodes
   (md5 75a88612, tt, band 7, 0.620 V) showed why. The control node ctl moved by 0.8 mV as soon
   as the up votes came, but the ring bias pb fell from 0.5777 to 0.5763 V over four periods,
   and the periods went 2059.3, 2053.8, 2047.7, 2044.3, 2043.3 and 2040.9 ps against 2058.7 ps
   before, then 2045.9, 2053.2 and 2057.6 ps after the votes. The ring therefore follows its
   control current with a lag of a few periods, which lies between ctl and the ring bias pb and
   nb, in the band DAC mirrors. A step taken over five periods then depends on the history of
   the votes, so the up and dn segments are now eight periods long, the step is taken over
   their second half, and ``measure()`` fails when the frequency still moves there by more than
   10 % of the step. The lag itself belongs to the VCO, and it adds to the vote latency of the
   loop.

Random votes walked off the data
   The first random segment was a balanced fixed-seed permutation of 32 early and 32 late
   edges 0.2 UI from their samples. Its first six periods held 17 dn votes, and with the VCO
   above the ring moved 0.2 UI in 8 ns, after which late edges were seen early and 11 votes were
   wrong. The edges are now 0.25 UI off, every pair of edges holds one early and one late edge,
   and a walk that still happens is measured and the loop run repeated once with data that
   follows it. The random segment now comes first, so that up and dn are placed against the
   ring as it stands after it.

Up segment placed against a late ring
   With the drawn VCO extracted, the ring still slowed after the random votes had stopped, as
   the vote's path through the band-DAC mirrors carries their wiring too. At ss_hot its edge
   samples stood 0.09 UI later than planned when the up segment began (a lead of 0.42 UI), so
   the data edges came within 0.1 UI of the data samples, the up segment gave dn votes and the
   run failed (run build/phaseloop/ss_hot, o0 period 2.0015 ns before the votes and up to
   2.011 ns in the gap). The run is now repeated with the later segments moved by the error in
   the up segment's first lead.

Frequency from the wrong slope
   The first version turned the slope b of the edge deviation into a frequency ratio of
   1 / (1 + b), which holds for a slope against the grid's time, not the run's. The step came
   out 0.7 % of itself too large. The ratio is now 1 - b, and the test of a known step checks
   it within 0.01 % of itself.

Bench too slow with every block
   With cp, div4 and demux as transistors, 1364 devices cost about 5 CPU s per ns of run, so the
   two runs would have taken about 500 CPU s. Those three blocks only load the loop and are now
   lumped as input capacitances (950 devices, about 3 CPU s per ns). A largest time step of
   40 ps or reltol = 3e-3 saved no CPU time on this machine, and moved the figures by up to
   0.02 %-points (steps), 300 ppm (random offset at 40 ps) and 0.06 UI (latency).

5. Planted fault
----------------

The first circuit fault planted against the model rows crossed the vote inputs of the VCO's
proportional legs. With it the ring moved the wrong way in the up segment, the data edges left
the window in which they give votes of one sign, and ``analyse()`` stopped with "an up or dn run
is shorter than its data" (hand run at tt, band 8, 0.5985 V). A bench that stops is no catch,
because it cannot tell a circuit fault from a broken deck, so that fault was dropped. The fault
kept, tests/faults/vco_vote_reference_width.patch, draws the vote reference a decade too narrow.
The same hand run on it gave +0.074 % and −0.090 % for a full vote, a latency of 47.8 UI and
f0 of 502.97 MHz, and the logic bench on the nominal parameters with those four figures put in
gave a cold lock of 320 µs (its bound), a wake of 64 µs (its bound), 61 returns to acquisition
and 144,366 checker errors in the +1000 ppm case (model with the logic).

Once the VCO was drawn, the lane and blocks simulate its extraction, which the GDS fixes, so a
patch to spice/vco.sp alone no longer reached them: in the sign-off run of commit accc6fc the fault
left ppm_jitter_errors at 0 at every corner, and the faults check failed. The fault now rebuilds
the layout, which follows the schematic. A reference 0.155 µm wide cannot be drawn (the PCell puts
no contact on so narrow a finger, and LVS fails), so the fault now draws the reference a decade too
long (20 µm for 2 µm), which cuts its current by the same tenfold. A hand run of the blocks bench
at tt with it gave phase-loop steps of +0.13 % and −0.29 % (the static full votes +0.093 % and
−0.093 %) and still no checker error at +1000 ppm, so the fault is not caught, and the faults check
fails (signoff/pending). In the sign-off run of commit 57bee38 (``.ci/run`` in a clean clone) the
fault's blocks runs gave phase-loop steps of +0.13 % and −0.29 % at tt and +0.09 % and −0.18 % at
ss_hot, with random-vote offsets of −1086 and −875 ppm, and no checker error at either corner. The
run at ff_cold was stopped by signoff's 60-minute fault time-out, because the fault run started
ff_cold only after tt had finished, and the same happened in the run of commit 516c4e0. With a
tenth of the vote current the static full votes shrink about eightfold at tt, while the
half-difference of the up and dn steps in the phase loop shrinks only 2.6 to 3.7 times at ss_hot
and tt.

The extraction couples every vote line to the vote-leg gate node vr by about 2 fF (dn0 to dn3 and
their complements), so a kick of vr by the switching votes was suspected. Two hand runs of the
phase loop at tt (band 7, 0.5719 V) on the extraction with an ideal 2 pF added from vr to vss
tested that. With the fault the steps stayed at +0.119 % and −0.285 % (random-vote offset −1419
ppm, latency 4.4 UI, settle −25 % and −39 %), and without it they were +0.683 % and −0.838 %
(random-vote offset −1482 ppm against −827 ppm without the capacitor). An earlier version of this
note read that as ruling the kick out. It does not: the capacitor left the faulted steps as they
were, but it moved the random-vote offset by 655 ppm, which is what a kick of vr by the switching
votes gives. The extraction's coupling capacitors (build/decks/tt/cells.spice, read by hand) show
both kicks. To vr, up and upb couple 0.08 to 0.11 and 0.75 to 0.79 fF, dn and dnb 0.78 to 2.04 and
2.17 to 2.27 fF. To ctl, each up line couples 0.81 to 0.82 fF against 0.35 fF from its
complement, and each dn line 0.35 fF against 0.83 fF from dnb. Every vote edge of 1.2 V therefore
puts about 0.56 fC of the vote's own sign on ctl, whatever the vote current. That second
proportional path is the likely carrier of the step that the fault leaves.
Balanced vote wiring is not built yet.

In the clean-clone sign-off run of commit ee54799 the fault's blocks runs ended at all three
corners within the fault stage (942 s of wall time at tt, 1291 s at ss_hot). At tt and ss_hot they
gave no checker error, with phase-loop steps of +0.13/−0.28 % and +0.09/−0.19 % and latencies of
3.7 and 15.7 UI. At ff_cold the phase-loop run gave steps of +0.14 % and −0.24 %, a random-vote
offset of −1361 ppm, an up step that still moved by 7 % and a dn step that still moved by 61 %
within its fitted span, and from those lines a latency of 0.30 UI. The model refuses a vote latency
shorter than a ring cycle, so each of the four logic cases crashed before it simulated, and the
blocks bench stopped with no ppm_jitter_errors. The bench then said only that the cold-lock case
left no results file. The logic bench now quotes the exception that ended a case (the last
exception line of the case's simulator log), and the blocks bench carries it into its error. A
latency of 0.30 UI is an artefact of a fit on an unsettled step, below the bbpd's own 6.3 to 7.0
UI. The bench now refuses it and fits only settled steps (Section 6).

6. Settled steps, vr wait and latency floor
-------------------------------------------

The bench fits a step only once the ring has settled, reads the random-vote offset only after
vr has recovered from the vote lines' kicks, and refuses a loop latency below the bbpd's own.
The data of a step segment follows the ring at its expected step, and the fitted span is the
second half of a run of one-sign votes. vr's time constant is fitted in every loop run over the
gap after the random votes, and the random segment grows until it holds five time constants and
eight periods more. Sections 1 and 2 give the rules. The runs of this section and of Section 7
(run C) started from segments of 24, 16, 16, 16 and 4 periods. The first loop run now starts from
16, 8, 8, 8 and 4, because the longer run set the sign-off's time (doc/notes/benches.rst, Section
6), and the bench lengthens a segment only where its figure needs it.

The hand run ``python3 benches/blocks/phase_loop.py tt`` was made once on the extraction of the
drawn VCO (build/extracted/vco.spice of md5 051340bcf763f683cdd4266991421fef, from ``make gds
ami extract decks CORNER=tt`` on the layout of commit 48ba82b). It took band 7 and vctrl
0.5726 V from ``benches.blocks.vco.lane_operating_point`` and the bbpd latency from the digital
bench's vote run, both within the same hand run. Its first loop run, with a 24-period random
segment, fitted vr's time constant at 17.1 ns and asked for 53 random periods. The second loop
run, with the random data at the walk of the first (−998 ppm), gave the figures below.

=============================  ==========
Figure (extracted VCO, tt)     Hand run
=============================  ==========
pl_f0_mhz                      499.099
pl_up_step_pct                 +0.773
pl_dn_step_pct                 -0.691
pl_random_offset_ppm           -1464
pl_latency_ui                  14.10
latency, up and dn (UI)        19.62, 8.57
pl_bbpd_latency_ui             6.57
pl_up_settle_pct               -0.4
pl_dn_settle_pct               +1.8
pl_vr_tau_ui                   32.35
pl_vr_kick_mv                  +7.71
pl_random_start_ui             161.8
pl_random_span_ui              50.4
random, gap, up, dn periods    53, 16, 16, 16
runs (placing and loop)        3
CPU s, phase-loop runs         2222
CPU s, operating point, bbpd   344
=============================  ==========

Both steps settled within 2 % of themselves, and both latencies lay above the bbpd's 6.57 UI,
the dn latency by only 2.0 UI and at less than half the up latency. The offset depends on where
in the random segment it is read. In the same run it is −900 ppm over periods 2 to 17, the span
of the earlier bench, −1061 ppm over periods 2 to 24, −1398 ppm over periods 10 to 30 and
−1464 ppm over the span the bench took, from period 41.4 to 53. The ring therefore slows
through the random votes over about the time vr takes to recover.

In the hand run vr sat at 241.9 mV before the votes, between 10 mV below and 2 mV above that
under the random votes, depending on their pattern, and 7.7 mV above it one period after them,
from where it recovered towards its quiet level. A loop run at tt with 20-period gaps and tail,
made from the same deck and data builder by a script outside the bench (band 7, 0.5726 V, 892
CPU s), showed how the fitted time constant depends on the gap. Over 8, 10, 12, 14, 16 and 19
periods of gap it gave 23.6, 19.8, 18.3, 17.5, 17.1 and 16.7 ns, because the recovery starts a
little slower than an exponential. A short gap therefore errs towards a longer wait, and 16
periods is the default. In a loop run made while the bench was developed, with 4-period gaps
and the same step segments and analysed with the vr fit left out, the dn step came out at
−0.773 % against −0.691 % in the hand run, since vr, kicked by the up votes, had not recovered
when the dn votes began. The steps therefore carry the vr history of the run, which the settle
share does not show, as vr moves little within one step's span.

Only tt was run. ss_hot, ff_cold, the planted fault, the blocks and lane benches and the
sign-off were not run with these changes. Each loop run is now 199 to 359 ns long against 102
ns before, and at tt the phase loop took 2222 CPU s against 396 CPU s in the schematic runs of
Section 3, so the blocks and lane benches' phase-loop parts take several times longer than in
doc/notes/benches.rst, and their time-outs were not checked.

7. Votes into pn
----------------

The proportional votes now steer current into pn, the gate of a small starver beside every ring
starver, instead of into ctl (doc/notes/vco.rst, Section 1), and the vote lines are balanced or
shielded about every vote node (doc/notes/vco_layout.rst, Section 3.5). The hand runs below were
made on the extraction of each drawing at the named corner, band and vctrl from the lane's
operating point. Runs A and B used the bench as it was before Section 6 (8-period step segments
fitted over periods 5 to 8 and a latency with no floor), run C the bench of Section 6 with the
floor taken from the edge sample (Section 2).

=========================  ===========================  ===========================  ===========================
Figure                     tt                           ss_hot                       ff_cold
=========================  ===========================  ===========================  ===========================
A: pn fed 1/3 of pb        8.32 UI, +0.71/−0.78 %       9.01 UI, +0.42/−0.45 %       8.09 UI, +0.88/−0.94 %
B: pn fed 1/2 of pb        7.58 UI, +0.66/−0.72 %       8.15 UI, +0.39/−0.41 %       7.46 UI, +0.80/−0.86 %
C: as B, bench of Sec. 6   7.81 UI, +0.65/−0.73 %       8.57 UI, +0.40/−0.43 %       7.31 UI, +0.78/−0.87 %
D: as C, 52-period start   7.67 UI, +0.65/−0.72 %       8.14 UI, +0.39/−0.43 %       7.10 UI, +0.79/−0.86 %
=========================  ===========================  ===========================  ===========================

Each cell gives pl_latency_ui and the up and dn steps of a full vote. Run D started from the
shorter segments of Section 6 (16, 8, 8, 8 and 4 periods) with the VCO bench's static steps of
the clean-clone run of 3795926 as its step guess. It needed one loop run at every corner, which
took 633 to 762 s of wall time with three runs on the machine, and its steps settled within
4.3 % over periods 5 to 8. Runs A and B differ only in
pn's feed and diode (doc/notes/vco.rst, Slow pn). Run C took the static steps of run B as its
step guess and the bbpd latencies of 6.57, 7.04 and 6.26 UI from the digital bench's vote run.
In run C both steps settled within 1.7 % of themselves at every corner over periods 9 to 16,
and vr moved by less than the 0.5 mV bound after the random votes (−0.44 mV at tt, −0.002 mV at
ss_hot, −0.39 mV at ff_cold), so no time constant was fitted and the random offset was read from
the fifth period on. The random-vote offset is −192, −31 and −368 ppm, against −829, −1034 and
−570 ppm with the votes into ctl. At tt the dn latency of 6.33 UI lies 0.26 UI above the floor (bbpd
6.57 UI less 0.5 UI) and the up latency is 9.28 UI, so the mean holds the 9 UI aim while the up
latency alone does not. The same hand run at ss_hot with the bench's default step guess of
0.7 % for both votes stopped with "an up or dn run is shorter than its data", because its data
followed a step almost twice the ring's own, and the blocks and lane benches hand the bench the
VCO bench's static steps instead.

Run C was repeated at tt with an ideal 2 pF added from vr to vss inside the extracted VCO, as the
review asked for the random offset. It gave a random-vote offset of −213 ppm against −192 ppm without the capacitor, a
difference of 21 ppm where the review allows 100 ppm, with steps of +0.650 % and −0.714 % and a
latency of 7.52 UI. With the capacitor vr moved by −0.23 mV after the random votes. On the
drawing with the votes into ctl the same capacitor had moved the offset by 655 ppm (Section 5).

With the planted fault tests/faults/vco_vote_reference_width.patch on the new legs (the leg
reference drawn 5 µm long for 0.5 µm), a hand run of the blocks bench at tt (``make blocks
CORNER=tt`` on a copy of the working tree, the bench before Section 6) gave phase-loop steps of
+0.045 % and −0.109 % at a latency of 8.89 UI, a cold lock of 35.1 µs, a wake of 64 µs (limit
25), a jitter tolerance of 0.18 UIpp at 10 MHz and no checker error in the +1000 ppm case. With
the vote current cut tenfold and the ring answering within 9 UI, the integral path, which pumps
about 1 µA per slice onto C1 from the same votes, still holds +1000 ppm, and only the wake and
the jitter tolerance show the fault. The earlier fault with a latency of 47.8 UI gave 144,366
checker errors (Section 5), so the long latency rather than the small step carried that catch.
The fault stays pending with its figures from the sign-off run.

The fault was then run with the final bench (Section 6, five loop runs at the most) by
``signoff run signoff/okapi.toml --only faults`` in a clean clone of commit e1b0109, which
reruns blocks at tt and ss_hot at once and at ff_cold after them. At tt the phase-loop bench made
three loop runs (119, 119 and 215 ns), the last with both step segments at their longest of 32
periods, and gave a latency of 11.73 UI (the bbpd 6.57 UI), steps of +0.047 % and −0.119 %
settled within 1.3 % and 4.4 %, a random-vote offset of −237 ppm and f0 of 498.95 MHz. The
model with the logic then gave a cold lock of 35.07 µs, a wake of 64 µs (limit 25), a drift wake
of 20.56 µs, a jitter tolerance of 0.170 UIpp at 10 MHz and, in the +1000 ppm case, no return to
acquisition and no checker error. The blocks bench at tt took 3274 s, 2593 s of it in the phase
loop. At ss_hot the bench made two loop runs (119 and 167 ns) and then refused a dn latency of
6.18 UI (up 16.07 UI), below the bbpd's 7.04 UI less 0.5 UI, so blocks stopped after 1773 s with
no figure. ff_cold started only then, and the run was stopped before it reached the phase loop.
So with the votes past the mirror's pole the fault cuts the phase-loop steps fourteenfold (up)
and sixfold (dn) at tt, and the integral path still holds +1000 ppm with no error: the fourth
attempt leaves the fault uncaught by ppm_jitter_errors, while the wake and the jitter tolerance
show it.

In the clean-clone CI run of commit 312e4c7, whose phase-loop bench makes two loop runs at the
most, the fault's blocks runs stopped at every corner before the model ran: at tt after the two
loop runs with steps of +0.049 % and −0.113 % still moving by 10.9 and 10.3 % of themselves (10 %
allowed), at ss_hot on a dn latency of 6.17 UI (up 16.10 UI) below the bbpd's 7.04 UI less 0.5 UI,
and at ff_cold with an up or dn run shorter than its data, the stop that Section 5 met on the
crossed vote inputs. A stopped bench is no catch, so the fault is not caught at any corner, and
its pending row holds these figures with those of the hand run above.

8. A bench that measures a weak ring
------------------------------------

The bench of Sections 1 and 2 replaces that of Sections 6 and 7, whose figures it reads
differently in three ways: f0 is read on a ring that has settled and before any data edge, the
steps are held against an allowance taken from the static steps, and the latency is the time to
half the step of the half-difference of the up and dn responses.

8.1 What the common term was
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The up and dn steps of the earlier bench shared a term of about −0.035 % whatever the vote
current, +0.65/−0.72 % on the clean ring at tt and +0.049/−0.113 % with the planted fault. Two
runs at tt on the merged extraction found its cause, band 6 and vctrl 0.6023 V from
``benches.blocks.vco.lane_operating_point``. The first was the placing deck run to 80 ns with vr,
pn and vdum saved (a copy of the bench's deck, run by hand). The second was the earlier bench's
loop run at the same point. The table gives the period of o0, one rising edge to the next.

=========  ==========================  ==========================
Time (ns)  placing deck to 80 ns (ps)  earlier loop run (ps)
=========  ==========================  ==========================
9.2        2003.151                    2003.151
13.2       2004.927                    2004.927
17.2       2005.458                    2005.001
21.2       2005.599                    2004.987, random votes
25.2       2005.629                    2005.493, random votes
57.3       2005.631                    2005.594, gap
93.3       2005.631                    2005.660, gap
=========  ==========================  ==========================

The free ring settles from its .ic kick within 5 ppm only by about 23 ns (tt; ss_hot and
ff_cold within 10 and 50 ppm by 21 ns, their single periods scattered by about as much), while
the earlier bench read f0 over the two periods before the first vote, 16 to 18 ns into the run.
There the ring was still settling, about 90 ppm fast, and the random segment's data edges had
already reached the slicers and sped it up by about 230 ppm more (2005.001 against 2005.458 ps at
17.2 ns). The gaps after the votes, with the data held high, lay at the settled frequency, so they
read −340 ppm against that f0, and every step carried it: that was the common term. It also set the clean latencies' skew of 9.28 and 6.33 UI and the stops under the fault,
because the old latency ran to the crossing of the step line with the gap's level, on a slope
taken from that f0. vr, pn and vdum settle with the ring and move by 0.1 mV or less after 25
ns.

The placing run is now 28 ns, so the ring has settled before the data begins at 28.5 ns, f0 is
read over the two periods before the first data edge, and a gap is read before the next
segment's data edges. The loop run grows by 14 ns (about 12 %) and the placing run by as much.

8.2 Clean ring
~~~~~~~~~~~~~~

Hand runs ``python benches/blocks/phase_loop.py CORNER BAND VCTRL --bbpd-latency UI
--step-guess UP DN`` on the merged extraction of the drawn VCO (other blocks schematic), with band
and vctrl of the lane's operating point, the bbpd latencies of the digital bench and the static
steps of the clean-clone run of 7131eee (doc/datasheet.rst, Section 8). Each needed one loop run
of the first lengths (16, 8, 8, 8 and 4 periods). The last column gives the earlier bench's
figures at the same corners from that clean-clone run.

==============================  ==============  ==============  ==============  ==================
Figure (VCO extracted)          tt              ss_hot          ff_cold         7131eee, earlier
==============================  ==============  ==============  ==============  ==================
band, vctrl (V)                 6, 0.6023       13, 0.5547      2, 0.6369
pl_f0_mhz                       498.593         499.339         498.012
pl_up_step_pct                  +0.691          +0.402          +0.828          +0.65, +0.39, +0.79
pl_dn_step_pct                  −0.684          −0.417          −0.814          −0.72, −0.43, −0.86
pl_vote_step_pct                0.687           0.409           0.821
pl_common_pct                   +0.004          −0.008          +0.007
pl_random_offset_ppm            +212            +51             +227            −184, −42, −282
pl_latency_ui                   7.61            8.18            7.15            7.7, 8.1, 7.1
pl_up_latency_ui                7.44            7.98            7.07
pl_dn_latency_ui                7.78            8.37            7.23
pl_up_settle_pct                −3.3            −4.1            −1.0
pl_dn_settle_pct                +2.1            −0.8            +2.6
pl_gap_offset_ppm               +16             +42             +8
pl_gap2_offset_ppm              −37             +75             +30
CPU s, placing and loop runs    334             310             358
==============================  ==============  ==============  ==============  ==================

The steps now agree with the VCO bench's static steps (+0.68/−0.70, +0.39/−0.41 and
+0.83/−0.84 %) within 3 %, and the common term is under 0.01 %. The random-vote offset is now
read against the ring without data, so it holds the data edges' own term, and it moved by +396,
+93 and +509 ppm. The latency is at most 9 UI at every corner by the new definition. The earlier
analysis, run by a script outside the bench on the same loop runs, gives 7.47 (up 7.46, dn
7.47), 8.09 (7.73, 8.45) and 7.28 (7.39, 7.18) UI: once f0 is read on a settled ring, the hinge
of the step line lies within 0.15 UI of the new figure at tt and ff_cold and 0.09 UI at ss_hot,
and the clean ring's skew of 9.28 against 6.33 UI was the unsettled f0.

8.3 With the planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~

The same hand runs in a copy with tests/faults/vco_vote_reference_width.patch applied and ``make
merged`` rebuilt, at the faulted ring's own operating point and a step guess of ±0.09 %. Each
needed a second loop run: at tt the dn step still moved by −96 ppm (90 allowed), at ss_hot the
gap before the dn votes stood +74 ppm off f0 and the up step moved by −159 ppm, and at ff_cold the
gap stood +86 ppm off and the steps moved by +220 and −127 ppm.

==============================  ==============  ==============  ==============
Figure (VCO extracted, fault)   tt              ss_hot          ff_cold
==============================  ==============  ==============  ==============
band, vctrl (V)                 6, 0.5914       13, 0.5436      2, 0.6255
second run's lengths            16, 8, 8, 32    16, 20, 32, 8   16, 20, 32, 32
pl_up_step_pct                  +0.087          +0.064          +0.092
pl_dn_step_pct                  −0.078          −0.039          −0.095
pl_vote_step_pct                0.083           0.052           0.094
pl_common_pct                   +0.005          +0.012          −0.002
pl_random_offset_ppm            +181            +22             +195
pl_latency_ui                   7.91            7.75            7.58
pl_up_latency_ui                7.00            5.16            7.46
pl_dn_latency_ui                8.36            8.21            7.68
pl_up_settle_pct                −9.6            −4.2            +3.4
pl_dn_settle_pct                +6.3            −9.5            +3.1
CPU s, placing and loop runs    676             684             942
==============================  ==============  ==============  ==============

The fault cuts the vote step 8.3, 7.9 and 8.8 times, and leaves the latency within 0.4 UI of the
clean ring's. At ss_hot the up step answers faster than the dn step (5.16 against 8.21 UI) and
the two differ by 0.012 %, so a common term with its own timing remains there, which the
half-difference leaves out of pl_latency_ui. The earlier analysis stops on each of these loop
runs: at tt on an up step still moving by 12.1 % of itself, at ss_hot on a dn latency of 5.84 UI
(up 12.18) and at ff_cold on one of 4.64 UI (up 20.39), both below the bbpd's latency less 0.5 UI.

8.4 The fault's row
~~~~~~~~~~~~~~~~~~~

The blocks bench ran under the fault at every corner (``signoff sim signoff/okapi.toml blocks
--corner CORNER`` in the faulted copy of 8.3, with this bench), and for the first time it ran
through to the model at all three. Its phase loop took the faulted VCO bench's static steps
(+0.086/−0.086, +0.047/−0.047 and +0.111/−0.109 %) and made two loop runs at each corner.

==============================  ==============  ==============  ==============
Figure (fault, model rows)      tt              ss_hot          ff_cold
==============================  ==============  ==============  ==============
pl_vote_step_pct                0.082           0.053           0.095
pl_common_pct                   +0.005          +0.013          −0.000
pl_latency_ui                   7.89            7.80            7.62
cold_lock_us                    35.05           35.10           35.08
wake_lock_us (25 allowed)       64, missed      20.57           20.51
ppm_checker_errors              0               0               0
ssc_cold_lock_us (150)          36.06           320, missed     36.08
ssc_wake_lock_us (25)           21.53           64, missed      21.54
jtol_10mhz_uipp (0.3, stretch)  0.183           0.568           0.232
CPU s of blocks, phase loop     1246, 670       1178, 647       1456, 877
==============================  ==============  ==============  ==============

At tt the wake case locked in 20.51 µs, but the checker counted 40 bit errors in the 2 µs after
ready, and the case counts such a wake as its 64 µs bound. At ss_hot and ff_cold all eight wake
phases locked within 20.6 µs with no error after ready. So the fault moves wake_lock at tt alone,
the spread-spectrum rows at ss_hot alone and the jitter-tolerance stretch row at tt and ff_cold,
and no row of the specification at every corner. The integral path holds +1000 ppm at every
corner, and a step a tenth of the clean one still pulls the sampling phase in within the wake's
lock window at two corners of three. The fault now names wake_lock (signoff/okapi.toml), as the
design review asked, and is caught at tt. That is the fifth attempt: the fault is not caught at
ss_hot and ff_cold, and its row in signoff/pending gives these figures.

The clean-clone CI run of commit c30c1b9 gave the same figures in its faults stage (wake_lock 64,
20.57 and 20.51 µs; vote steps 0.082, 0.053 and 0.095 %), and signoff counted the fault caught,
since wake_lock fails in the faulted copy and holds in the clean one. The pending row
review_vote_fault_row stands until it is caught at every corner.

8.5 Failures met while building it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Response read through a least-squares window
   The first response fitted a line to the edge deviations over one ring period centred on each
   time. With eight edges a period, the window held seven or eight of them depending on where
   it fell, and the fit weighted the ends, so on the synthetic loop of tests/test_phase_loop.py
   the dn latency came out 0.22 UI long while the up latency was right. The response is now each
   phase's period from one rising edge to the next, which reaches half a step where the step
   happens, and the synthetic loops read both signs within 0.05 UI.

f0 read after the data had begun
   With the 28 ns placing run but f0 still read over the two periods before the first vote, the
   first hand run at tt stopped after its two loop runs: the gaps stood −179 ppm off f0 before
   both step segments, also with 20-period gaps. The random segment's data edges reach the
   slicers about two periods before its first vote and move the ring about 180 ppm fast, and the
   gaps hold the data high. f0 is now read before the first data edge, and a gap before the next
   segment's data edges.

9. Vote terms fitted to the bench's own votes
---------------------------------------------

The model's ring moves by a term per vote and a term per vote change (doc/notes/model.rst,
Section 1.3). The bench fits the terms to its own loop run, so that the model replays the
segments it was measured on. The earlier model added the random offset less the mean of the two
steps to every vote, so a held vote moved its ring by the bench's step plus that term (design
review R20).

9.1 Fit
~~~~~~~

The bench reads the four slices' votes in every vote_clk period as +1, −1 or 0. For each period
it counts the up votes, the dn votes and the slices whose vote differs from their own vote in the
period before, each over four. The votes of a period act together from its vote_clk edge plus
one shift, chosen so that the first up period acts pl_latency_ui and 1.5 UI after its first edge
sample, the pure delay of the model. A span's figure is the slope of a straight line fitted to
the ring's phase over the span a to b, which weighs the frequency at time t by (t − a)(b − t).
The counts are weighed alike, so each of the random, up and dn spans gives one linear equation
in the three terms, and the three spans give them exactly. The terms are printed as below.

=====================  ===================================================================
Figure                 Definition
=====================  ===================================================================
pl_vote_up_pct         change of f for an up vote of all four slices
pl_vote_dn_pct         the same for a dn vote
pl_vote_change_ppm     change of f for a period in which all four slices change their vote
=====================  ===================================================================

The up and dn spans lie in the second half of a run of one-sign votes and hold no change, so the
terms per vote equal pl_up_step_pct and pl_dn_step_pct. In the random span two slices of four
change their vote in an average period (a weighted share of 0.52 in the runs of 9.3, from the
same fixed-seed order at every corner), so the change term is the random offset less the mean of the two steps, over
0.52. No first-order lag is fitted. The spans begin after the ring has followed its votes, and
the replay below meets its limit without one.

``measure()`` hands vote_up, vote_dn and vote_change to ``Params.from_blocks``, and the AMI model
takes the same three (ami/okapi_rx.ami, in place of up_step and dn_step). A parameter file
without them, such as tests/cases/nominal_params.json, which was made before the fit, keeps the
earlier split, so its model is unchanged. A file that holds some of the three but not all, or a
term that is not a finite fraction under 10 %, is refused.

9.2 Replay
~~~~~~~~~~

The blocks bench replays the loop run's vote sequence through the model's ring with the corner's
own parameters (``model.link.replay``, which counts votes and changes as ``Link`` does) and
prints each segment's error against the bench's figure as phase_loop_replay_random_pct,
phase_loop_replay_up_pct and phase_loop_replay_dn_pct. Each must lie within 5 %. The terms are
solved from those three spans, so the replay is zero to rounding whenever the terms reach the
ring intact. It catches a term that is lost, scaled or swapped on its way from the bench through
Params to the ring, and a miscounted change. It does not show how well the model's form fits the
ring outside the three spans.

That form is the weak part. In the loop run of the hand run at tt in 9.3, the ring's mean
frequency over each of the ten vote_clk periods of the random span, read by hand from the
bench's ``response()``, lies between +61 and +326 ppm. The three periods in which slices 0 and 3
vote alike average +307 ppm and the seven of alternating votes +141 ppm, a pattern that the model
does not carry and about as large as the change term's 170 ppm for a period in which two slices
change. Every random period holds two up and two dn votes, so this bench cannot tell a kick per
change from a level that mixed votes set. The two readings differ in the lane, where a slice of
random data changes its vote in five periods of eight, against 0.52 here, and the earlier split
acted only on the half of the slices that vote.

9.3 Results
~~~~~~~~~~~

The blocks bench ran at each corner with ``signoff sim signoff/okapi.toml blocks --corner CORNER
--out build/votes-final-CORNER`` on the tree of commit 66ec0a8 (VCO extracted, other blocks
schematic), and beside it with ``--out build/votes-base-CORNER`` on a copy of the tree of commit
eb64d3c, the model before the fit. The model rows are those of the model with the logic on each
corner's parameters. In the table below each such cell gives the run with the fitted terms first
and the base run second. The base runs reproduce the datasheet's figures (the sign-off run of
commit c30c1b9) at every corner within its rounding.

==============================  ==============  ==============  ==============
Figure (VCO extracted)          tt              ss_hot          ff_cold
==============================  ==============  ==============  ==============
pl_vote_up_pct                  +0.690          +0.402          +0.821
pl_vote_dn_pct                  −0.683          −0.417          −0.814
pl_random_offset_ppm            +212            +51             +164
pl_vote_change_ppm              341.6           245.7           246.0
phase_loop_replay_random_pct    0.000           0.000           0.000
phase_loop_replay_up_pct        0.000           0.000           0.000
phase_loop_replay_dn_pct        0.000           0.000           0.000
pl_runs                         2               2               3
cold_lock_us                    35.064, 35.080  35.080, 35.080  35.064, 35.072
wake_lock_us                    20.552, 20.552  20.552, 20.552  20.528, 20.528
drift_wake_us                   20.520, 20.552  20.552, 20.520  20.528, 20.528
fa_returns, +1000 ppm           0, 0            0, 0            0, 0
ppm_checker_errors              0, 0            0, 0            0, 0
ssc_cold_lock_us                36.08, 36.08    36.08, 36.08    36.08, 36.08
ssc_wake_lock_us                21.552, 21.552  21.544, 21.544  21.552, 21.552
jtol_10mhz_uipp                 0.624, 0.624    0.659, 0.664    0.604, 0.600
ami_eye_error_pct               0.109, 0.109    0.059, 0.059    0.317, 0.317
ami_margin_error_pct            0.620, 1.226    0.468, 0.696    1.526, 5.355
cpu_total_s                     834, 834        798, 796        1244, 1246
==============================  ==============  ==============  ==============

The replay errors are below 3e-13 % at every corner. The lock rows move by 0.032 µs at the
most and the jitter tolerance at 10 MHz by under 0.005 UIpp, in either direction. The AMI margin
agreement moves most, from 5.355 to 1.526 % at ff_cold and by about half at tt and ss_hot,
toward agreement. Its cause was not studied. Every row keeps its pass or fail, and the blocks
bench's CPU time stays within 2 s. The lane bench, and with it model_margin_agrees, was not run
with the fitted terms.

The hand run ``python3 benches/blocks/phase_loop.py tt 6 0.6023 --bbpd-latency 6.57 --step-guess
0.68 -0.70 --out build/votes-record-tt --record tests/cases/phase_loop_votes_tt.json`` on the
same tree recorded the test case of tests/test_phase_loop.py. It gave the steps and random offset
of Section 8.2 and a change term of 339.3 ppm, 2.3 ppm under the blocks bench's at vctrl
0.6023 against 0.602305 V. The test replays it and refits its terms, and fails a change term
doubled (random segment 83 % off), while the earlier split misses the recorded up and dn steps
by 2.6 %, within the limit at this corner.

In the clean-clone CI run of commit 5de4a7c the fitted terms came out as above, and the lane
with them gave a model margin error of 3.4, 0.1 and 10.6 % (doc/notes/lane.rst, Section 8). The
vote fault's reruns of blocks in that run fitted up-vote terms of 0.087, 0.066 and 0.095 % to the
faulted ring, and the model with them failed wake_lock at ss_hot (64 µs, with the spread-spectrum
lock rows at 320 and 64 µs) and held it at tt and ff_cold (20.56 µs), where the jitter tolerance
fell to 0.194 and 0.231 UIpp. With the old split (Section 8.4) the fault had failed wake_lock at tt
alone. It is still caught at one corner of three (signoff/pending, review_vote_fault_row).

9.4 Failure met while building it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Counts averaged evenly over a span
   The first fit averaged the counts evenly over each span, while the bench reads a span's
   change as the slope of a line fitted to the ring's phase, which weighs the span's middle. On
   the synthetic loop of tests/test_phase_loop.py with a known change term of 400 ppm the fit
   gave 416 ppm, and the first blocks runs (``signoff sim signoff/okapi.toml blocks --corner
   CORNER --out build/votes-blocks-CORNER`` on commit bd3bd8d) gave 325.9, 235.7 and 233.5 ppm
   at tt, ss_hot and ff_cold, against 341.6, 245.7 and 246.0 ppm once weighed. The replay used
   the same even mean and so read zero. Both the fit and ``model.link.replay`` now weigh each
   time by (t − a)(b − t), and the synthetic loop gives its change term within 0.1 %.

10. Runs side by side
---------------------

The serial loop run (the bench of commit c162a87) repeated the placing run's 28 ns start and then
sent all segments in one transient of about 104 ns. In the clean-clone run of commit 5de4a7c it
took 254 to 310 CPU s a corner at tt and ss_hot, and at ff_cold the gap before the dn votes stood off f0, so the
bench made a second loop run (665 CPU s in blocks, 678 in the lane). Under the planted vote fault
every corner needed a second loop run (Section 8.3). The bench now starts its segment runs from the
placing run's state and sizes the first round from the static steps (Section 1).

10.1 Restart from the placing state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A script outside the bench checked the restart at tt (band 6, vctrl 0.6023 V, merged extraction
of the VCO). One run of the placing deck went to 34 ns. A second went to 28 ns and wrote the 500
nodes that ``okapi.spice.deck_nodes`` lists, and a third started from those voltages in its .ic.
The third run's rising edges of o0, o3 and o6 over the next 6 ns lay 0.03 to 0.07 ps from those
of the first, with no growth from edge to edge.

10.2 Trial
~~~~~~~~~~

Three forms were run by hand at each corner with the band, vctrl, bbpd latency and static steps
of Section 8.2 (``python3 benches/blocks/phase_loop.py CORNER BAND VCTRL --bbpd-latency UI
--step-guess UP DN``), at the same time as one another on the 8-core machine. S is the serial
bench of commit c162a87. F ran four runs from the placing state: the placing run gave f0, and
the random, up and dn segments each had a run of its own with the gap or tail after it. T is the
bench as built, the random and up segments in one run and the dn segment in the other. Every
run needed one round of the first lengths (16, 8, 8, 8 and 4 periods).

==============================  =========================  =========================  =========================
Figure (VCO extracted)          tt: S, F, T                ss_hot: S, F, T            ff_cold: S, F, T
==============================  =========================  =========================  =========================
pl_f0_mhz                       498.593, 498.588, 498.588  499.339, 499.344, 499.344  498.012, 498.006, 498.006
pl_up_step_pct                  0.6907, 0.6878, 0.6918     0.4015, 0.4010, 0.4003     0.8283, 0.8254, 0.8292
pl_dn_step_pct                  −0.6836, −0.6850, −0.6850  −0.4169, −0.4191, −0.4191  −0.8142, −0.8096, −0.8096
pl_latency_ui                   7.608, 7.576, 7.596        8.180, 8.155, 8.159        7.147, 7.119, 7.136
pl_random_offset_ppm            +212, +221, +221           +51, +40, +40              +227, +237, +237
pl_vote_change_ppm              339, 397, 359              245, 249, 255              303, 304, 267
pl_up_settle_pct                −3.27, −2.11, −3.26        −4.05, −4.11, −4.06        −0.98, +0.04, −1.10
pl_dn_settle_pct                +2.06, +1.54, +1.54        −0.83, −0.79, −0.79        +2.61, +3.44, +3.44
pl_gap_offset_ppm               +16, +22, +26              +42, +5, +31               +8, +56, +13
pl_gap2_offset_ppm              −37, −69, −69              +75, +94, +90              +30, +20, +12
ngspice runs                    2, 4, 3                    2, 4, 3                    2, 4, 3
CPU s                           282, 213, 225              248, 224, 203              293, 273, 243
==============================  =========================  =========================  =========================

F missed the bar of 1 % and 50 ppm at tt. Its up step, read on a quiet ring, lay 29 ppm below
S's, whose up step follows the random votes and a gap, and the fitted change term took that up
as +58 ppm. Its settle shares moved by up to 1.2 points of the step (80 ppm). A repeat of F and S
at tt with the placing run 0.25 ns longer gave F a change term of 383 ppm and a random offset of
208 ppm, and gave S its first figures within 0.6 ppm, so a restart adds about 13 ppm of scatter
to the offsets and the up step's history the rest. F was not kept.

T keeps S's order for the random and up segments. Against S, every step, latency and f0 lies
within 0.6 % and every offset and term within 36 ppm at every corner (random offset +9, −12 and
+9 ppm, change term +20, +10 and −35 ppm, gap offsets within 32 ppm). The dn step, now read on a
quiet ring instead of one recovering from the up votes, holds within 0.56 %, while its settle
share moved from 2.61 to 3.44 % of the step at ff_cold (67 ppm), within its allowance of 840
ppm. The settle share is a check of the bench and no figure of the model. T saves 45 to 57 CPU s a
corner against S, and its longest chain is the placing run and an 80 ns segment run against
S's 28 and 132 ns.

10.3 In the sign-off
~~~~~~~~~~~~~~~~~~~~

In the clean-clone run of commit 8f7d34f the bench made one round at every corner, clean and
under the vote fault, at the lane's operating points (doc/datasheet.rst, Sections 8 and 10).
Against the run of 5de4a7c, whose serial bench made a second loop run at ff_cold, the fitted up
and dn terms moved by at most 0.5 % (+0.690, +0.402 and +0.821 % became +0.691, +0.400 and +0.822
%, −0.683, −0.417 and −0.814 % became −0.685, −0.419 and −0.815 %), and the latency stayed as the
datasheet prints it to 0.1 UI. The random-vote offset moved by +8, −11 and 0 ppm and the change term by +24, +9 and +3 ppm (+366, +255 and +249
ppm). Every lane figure came out as before, because the lane starts from the model with the
static phase loop. Of the rows that the model's vote terms reach, cold lock, wake and the
spread-spectrum locks moved by at most 0.03 µs and the margin agreements by at most 0.3 points.
The jitter-tolerance stretch row moved by more than 1 %: 0.620, 0.608 and 0.604 UIpp became
0.612, 0.616 and 0.604 (−1.3 and +1.3 % at tt and ss_hot). Those two corners carry the largest
moves of the change term and of the dn step, and the tolerance's bisection ends within 0.7 %
below the boundary it finds (doc/notes/jtol.rst), so a small change of the ring's terms can move
it by a step. Under the vote fault the fitted up-vote terms came to 0.097, 0.065
and 0.095 % (0.087, 0.066 and 0.095 before), and wake_lock failed at ss_hot alone, as before.
