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

Two ngspice runs are made from the plain decks benches/decks/phase_loop_place.sp and
phase_loop_votes.sp, both with a 20 ps largest time step. The data of the loop run is written by
the bench into phase_loop_votes_data.spice, which the deck includes. Both runs use ngspice's
default solver. KLU took the loop run at tt from 452.6 to 421.2 CPU s and moved no figure by more
than 0.002 %, but at ff_cold (band 3, vctrl 0.615734 V) it moved the random-vote offset from
-570 to -733 ppm, the up step from 0.860 to 0.819 % and f0 by 0.05 %, and the ring's periods
differed by 0.01 % before the first vote (doc/notes/benches.rst, Section 4). The placing run (14 ns) starts
the ring with the data held high and gives the ring period and the edge samples ahead. The loop
run repeats the same start, so its ring is on the same grid when the data begins 0.5 ns
later, and then sends the segments below. The UI is a quarter of the placing run's period, and
the first edge falls on a ph1 edge sample.

========  =======  ======================================================================
Segment   Periods  Data
========  =======  ======================================================================
random    16       1010, every edge 0.25 UI early or late, one of each in every pair of
                   edges in a fixed-seed order, so every period holds two up and two dn
gap       4        held high
up        8        1010, every edge 0.33 UI ahead of its edge sample
gap       4        held high
dn        8        1010, every edge 0.33 UI behind its edge sample, placed against the phase
                   that the static up step of the VCO bench's vote runs leaves, two periods
                   late
tail      4        held high
========  =======  ======================================================================

The random segment holds 64 votes. When its votes move the ring more than 0.1 UI against the
data, or a vote comes out wrong, the loop run is repeated once with the data of the random
segment at the mean frequency that the ring showed while its votes were still right. The run up
to the random segment is the same in both, so the ring starts it on the same grid. When the up
segment's first four edges lie more than 0.04 UI from their planned 0.33 UI lead, which those
edges' own votes cannot yet have caused, the loop run is repeated once with everything after the
random segment moved by that error (figure step_data_shift_ui).

The dn segment was first placed for a fixed up step of 0.7 %. It is now placed from the static
up step that the VCO bench's vote runs measure in the same bench (in the lane bench, vote runs
at the chosen band and vc_mid beside the confirming runs). At tt this moved the dn edges 3.5 ps
earlier, which moved pl_dn_step_pct by 0.2 % and pl_dn_settle_pct from −4.52 to −4.65 %, and
left every figure before the dn segment unchanged. At ss_hot the loop run is still repeated
once. Its first try fails with no period of dn votes, but not because of the guess: the up
segment's leads drift from 0.42 to 0.50 UI because the ring is still slowing after the random
votes, and the lead retry shifts the later segments by 0.098 UI (hand run at ss_hot, band 13).
A placement from the static steps cannot foresee that drift.

2. Figures
----------

Every ring edge (o0..o7 rising through vdd/2) is compared with its place on the grid of the
placing run. A straight line fitted to that deviation over a span gives the mean frequency
there. The spans are found from the votes themselves, sampled in the middle of every vote_clk
period. The figures are defined in the following table.

=====================  ===================================================================
Figure                 Definition
=====================  ===================================================================
pl_f0_mhz              mean frequency over the two periods before the first vote
pl_random_offset_ppm   mean frequency over the random periods after the first, over f0,
                       minus 1
pl_up_step_pct         mean frequency over the second half of the up periods, over f0,
                       minus 1
pl_dn_step_pct         the same for dn
pl_latency_ui          from an edge sample (the clock crossing at an edge slicer's pin) to
                       its slice's frequency change, mean of the four slices, mean of the
                       up and dn segments
=====================  ===================================================================

The ring takes a few periods to follow a change of its control current, so the steps are taken
over the second half of each segment. The change of frequency from the first to the second half
of that span, as a share of the step, is printed as pl_up_settle_pct and pl_dn_settle_pct. At
tt and ss_hot it is 11 to 31 %, so there the steps are those of eight periods of one-sign votes
and not of a settled ring. ``measure()`` first refused such a run. It now reports it, because the
model must run on what the ring does, and a ring that moves the wrong way (a crossed vote leg) is
likewise returned with its signs rather than refused, so that the model rows can show it.

The latency is the time at which the up (dn) line meets the level of the quiet span before it,
taken at f0, less the first edge sample of the segment, less 1.5 UI. The four edge samples of a
period come 0, 1, 2 and 3 UI after the first and their votes act together, so this is the delay
that a model with one delay per vote and an immediate step needs. The time the ring takes to
follow its current is part of it.

A run fails, rather than giving figures, when a vote differs from the one its data was built
for, when a vote comes outside the three segments, when up and dn are high together or a vote
is sampled between logic levels, when an edge of the up or dn segment lies less than 0.03 or
more than 0.47 UI from its edge sample, when a different number of data edges reaches the
slicers than was sent, or when up votes do not raise the frequency and dn votes lower it. The
hand run also prints the mean frequency of the three quiet spans against f0, which shows how
far the ring has come back after the votes.

3. Results
----------

The figures below are schematic results of hand runs of ``python3 benches/blocks/phase_loop.py
CORNER`` on spice/vco.sp of md5 75a8861293c8b381154be212d2bae8dd. Each took band and vctrl from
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
UI. The bench should refuse it and fit only settled steps, and neither is built yet.
