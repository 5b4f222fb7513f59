Edge balance: where the edge votes of each bbpd slice balance
=============================================================

1. Bench
--------

The phase loop locks where the up and dn votes of the edge slicers balance. The model samples an
edge at its ring crossing plus ``phase_delays[k]``, so that delay must be the time from the ring's
own crossing to the data crossing at which the transistor slice votes up and dn equally.
benches/blocks/balance.py measures it for each of the four bbpd slices at one corner.

The deck benches/decks/edge_balance.sp holds the extracted VCO at the lane's operating point
(band and vctrl held by sources), clkbuf, div4, the eight slicers, retime and bbpd, with the wire
loads of rx_lane. The VCO's vote inputs rest at 0 V through 1 kOhm, so no vote reaches the ring.
Each vote line is loaded as in the lane by the pump's gating nand and by the ring's logic inverter
and leg switch, with 10 fF for the vote wiring in the VCO's extraction (9.5 to 11.3 fF per line).
The demux inputs are 2 fF each. The data is a differential source behind 277 Ohm on each side
(the ctle's load resistors) around 0.85 V.

Each corner runs the two ngspice runs below, one after the other.

=========  ===============  ==================================================================
Run        Length           Content
=========  ===============  ==================================================================
place      20 ns            ring from the VCO bench's kick, 14 PRBS7 bits of data from 12 ns
sweep0     about 46 ns      restart from the placing run's ring and clkbuf state, one period
                            of PRBS7 history, then 18 periods of swept PRBS7 data
=========  ===============  ==================================================================

The placing run gives the ring period, each phase's last crossings, the state of the VCO and
clkbuf at the last rising crossing of o0, and the source swing and delay. The swept run starts
from that state at t = 0, so it does not repeat the ring's start. Its data crossing for the edge
sample of slice i in period m is placed at the predicted crossing of o(2i+1) plus a lead that
rises in equal steps across a window of ±8 ps around the model's present delay (the VCO bench's
clkbuf delay plus the slicer bench's aperture). The PRBS7 start state is the one whose 18 swept
periods give the slice with the fewest transitions the most (8 or more). A slice that has fewer
than two votes of one sign after a sweep gets its window moved by half its width that way (the
whole width when that sign never came), and a further sweep runs with the leads half a step
apart from the first. The bench allows three sweeps.

The data's slope at the slicer inputs follows the front end's at the same corner. The pulse
bench's victim step response gives one PRBS7 period at the ctle output by superposition, and the
mean slope of its 0 V crossings is the target (3.19 V/ns at tt). The source ramps linearly over
swing / slope, with the swing of the step response, and the placing run's 14 PRBS7 bits scale the
swing so that the mean slope at the slicer inputs meets the target. The 277 Ohm and the eight slicers'
inputs (about 45 fF each) with the bus wiring form a pole of about 100 ps, which the scaling
makes up for. The swept run's mean slope must lie within 10 % of the target, and it came 2 to 5 %
below it (Section 3), because the swept PRBS7 bits differ from the placing run's.

2. Balance point
----------------

Each transition of the data makes exactly one vote of the slice whose edge sample lies between
its two bits. The vote table is read half a vote-clock period after each vote_clk edge, and each
slice's transitions are lined up with it at the one latency, in whole periods from the period
that holds the ring crossing, at which every expected vote of that slice and no other is there.
The slices' latencies may differ by one period, where the vote_clk edge falls between their ring
crossings, and by no more. Rows before a slice's first transition are not compared, because the
retime and bbpd flops start from the operating point and may vote once. The lead of a vote is the
data's differential 0 V crossing at the slicer inputs less the o(2i+1) crossing nearest to it.

The balance point is the lead that leaves the fewest votes on the wrong side (up below it, dn
above it). It is the middle of the span of such leads, and the width of that span (the gap) is
its resolution. More than a tenth of the votes on the wrong side, or fewer than two of either
sign, fail the measurement. The figures are listed below.

==========================  ==============================================================
Figure                      Meaning
==========================  ==============================================================
eb_balance{i}_ps, _ui       balance point of slice i against o(2i+1)
eb_balance{i}_vs_model_ps   less the VCO bench's clkbuf delay and the slicer's aperture
eb_balance{i}_vs_own_ps     less phase 2i+1's own clkbuf delay here and the aperture
eb_clkbuf{k}_ps             delay from ok to phk, rising, in the swept run
eb_delay{k}_ps              the model's delay from a ring crossing to its sample
eb_gap_ps                   widest gap of the four slices
eb_wrong_votes              votes on the wrong side, all slices
eb_slope_v_per_ns           the front end's slope, and _seen at the slicer inputs
==========================  ==============================================================

The model's delays are each data phase's own clkbuf delay plus the aperture, and each edge
phase's balance point (model/params.py, Params.from_blocks, which falls back to clkbuf and
aperture for every phase where the bench did not run). The slicer offsets stay 0 V, because the
balance point already carries whatever the nominal transistor slicer adds. The AMI model reads
the same per-phase delays (model/ami.py, parameters(), and ami/okapi_rx.cpp), so it needed no
change. Parameter files keep their format.

The blocks bench runs the edge balance beside the phase loop and the VCO characterisation, once
the operating point, the pulse bench and the slicer's aperture are in. The lane bench runs it
beside the start from idle and the VCO table, so the start's and the final model parameters both
take it.

3. Figures
----------

The figures below come from ``python3 -m benches.blocks.balance CORNER BAND VCTRL APERTURE_PS
CLKBUF_PS --out build/balance-CORNER`` on commit 3b7d13e, with the VCO's merged extraction
(build/merged/vco.spice) and every other block as schematic. The band, vctrl, aperture and clkbuf
delay given were those of the sign-off run of commit c30c1b9 in the datasheet (tt 6, 0.602 V,
32 ps, 277 ps; ss_hot 13, 0.555 V, 37 ps, 364 ps; ff_cold 2, 0.637 V, 28 ps, 213 ps), and the pulse
bench ran in the same command. CPU seconds are those of the edge balance's own runs, with the
machine shared.

The balance points of the four slices are given below in ps against their ring crossing, and
against the model's present delay (clkbuf 277, 364 and 213 ps plus the aperture).

=================================  ==================  ==================  ==================
Figure                             tt                  ss_hot              ff_cold
=================================  ==================  ==================  ==================
balance point, slices 0 to 3 (ps)  306.7 304.7 305.3   402.3 399.4 400.3   238.2 233.6 235.1
                                   309.5               403.0               240.1
balance point (UI)                 0.608 to 0.617      0.798 to 0.805      0.465 to 0.478
less the present delay (ps)        -4.3 to +0.5        -1.6 to +2.0        -7.4 to -0.9
less own clkbuf and aperture (ps)  +5.0 to +6.9        +13.7 to +15.0      -1.6 to +1.3
own clkbuf delay, odd phases (ps)  267.3 to 269.3      348.6 to 350.3      207.2 to 209.5
widest gap (ps)                    3.8                 4.9                 2.2
votes on the wrong side            0                   1                   0
slope, front end / seen (V/ns)     3.19 / 3.07         3.03 / 2.98         3.21 / 3.05
ring period (ps)                   2005.8              2002.4              2007.7
sweeps                             1                   1                   1
CPU s (pulse bench apart)          151                 141                 162
=================================  ==================  ==================  ==================

A balance point is known to half its gap, so to 1.1 to 2.5 ps. Each phase's own clkbuf delay
here is 8 ps (tt), 14 ps (ss_hot) and 5 ps (ff_cold) shorter than the VCO bench's confirming
run gives, because that run loads every phase with 15 fF plus 20 fF of wire in place of the
lane's retime and divider buffers. Beyond its own clkbuf delay and the aperture, the edge slicer
samples 5 to 7 ps later at tt and 14 to 15 ps later at ss_hot, and within 2 ps at ff_cold. At tt
and ss_hot the two terms nearly cancel, so the balance points lie within 4 ps of the present
delay there, and up to 7 ps early at ff_cold. The data phases now take their own clkbuf delay
and the aperture, 3 to 16 ps less than before (tt 298.5 to 302.1 ps against 309 ps, ss_hot 385.0
to 388.1 against 401, ff_cold 234.4 to 238.5 against 241).


The deck's largest step of 20 ps is the lane's. A copy at 10 ps, run at tt by the same command
with its decks taken from a folder of copies (build/balance-fine, 234 CPU s), read the balance
points 1.8 to 2.9 ps earlier (304.0, 301.8, 303.5 and 307.0 ps, widest gap 3.1 ps) and the odd
phases' clkbuf delays 1.7 to 1.9 ps shorter, so the balance point beyond a phase's own clkbuf
delay and the aperture fell by about 1 ps. The bench keeps 20 ps, so that the model takes the
timing that the lane's transient, also at 20 ps, simulates.

4. Skew test
------------

tests/test_balance.py copies the deck, clocks edge slicer 1 through a buffered copy of ph3 into a
matched 50 Ohm lossless line of 9.5 ps, and keeps an identical dummy slicer on ph3 so that its
load is unchanged. The dummy's inputs are held 10 mV apart at 0.85 V, off the data. The line and
the pole of the slicer's clock pin make the skew, which the test reads back from the run and holds
within 0.3 ps of 10 ps on every edge. Both copies, plain and skewed, run at a largest step of 10 ps
in place of the deck's 20 ps, because the line's output scattered over 1.8 ps from edge to edge at
20 ps and over 0.1 ps at 10 ps. Both sweeps start from one placing run of the original deck at tt,
with windows of ±5 ps over 16 periods centred 5 ps after each phase's own clkbuf delay and the
aperture (where tt balances), the skewed slice's moved by 10 ps in the copy. Its balance point
must move by 10 ± 1 ps, and the other three must stay within 1 ps.

``python -m pytest -q tests/test_balance.py -k skew`` on the tree of commit cdba8b0 passed at tt
in 455 s: the skew at the pin was 9.96 ps (spread 0.02 ps over the edges), and slice 1's balance
point in the skewed copy was 311.1 ps with a gap of 0.3 ps. The test prints no figures, so the
move itself is known only to lie within 10 ± 1 ps, and the other three slices within 1 ps of
their plain readings (304.0, 304.1 and 305.9 ps in the skewed copy).

5. Failures met
---------------

1. A placing run of 10 ns left the ring 4 ps a period slower than settled (2002 against
   2006 ps), and the extrapolated edges drifted 65 ps over the sweep, spreading the leads over
   38 ps in place of 14. The placing run is 20 ns, after which the period moves under 0.2 ps a
   period.
2. The odd phases' predicted crossings started from each phase's own first crossing after the
   data's start, so o7's could fall a period before o1's and the data ramps overlapped. Every
   phase now starts from o1's first period.
3. A tail of two periods ended the run before the last transition's vote, so no latency lined
   the votes up. The tail is three periods.
4. A pattern whose first bit was 0 started the source at the high level, so its first ramp made
   no crossing. The source now starts at the level before its first edge.
5. With the PRBS7 start of the placing run, one slice saw 3 transitions in 16 periods. The swept
   run takes the start state that gives every slice at least 8.
6. The skewed copy stopped at 26 ps on a too small time step with the line at its default
   breakpoint control. With rel=10, as the tool notes give for the channel's T line, the skew at
   the pin scattered from 6.9 to 8.7 ps from edge to edge for a 9.2 ps line, and with rel=2 from
   8.9 to 10.6 ps for an 11.05 ps line, both at the deck's 20 ps largest step. At a 10 ps largest
   step and rel=2 the same line gave 11.53 to 11.61 ps. The test's copies run at that step.
7. A slice with only two votes of one sign at the edge of its window was moved a half window and
   swept again, at 90 CPU s. Two votes of each sign now bracket a balance point.
8. In the first skewed copy the dummy slicer shared the data inputs, so it added a ninth input
   load and its kickback on the data 10 ps before the skewed slicer sampled, and the skewed
   slice's balance point moved by 5.9 ps for a 10 ps line (rel=10, the skew at the pin not read
   then). The dummy's inputs are now held off the data, and the skew at the pin is read back.
