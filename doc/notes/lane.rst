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

3. Start-phase sweep
====================

``make delay-sweep`` runs the lane with the data delay offset by −0.25 and +0.25 UI from the start
state, so that the data slicers start 0.25 UI early or late in the eye. It ran at every corner on
commit 80942d3 (schematic, 127 bits checked in each run). Every run made 0 errors. The table below
lists the phase error at bit 32, the sampling margin over the checked bits and the frequency error
at bit 32 (mean of four periods).

========= ======== ================ =============== ================
Corner    Offset   Phase error (UI) Margin (UI)     Frequency (ppm)
========= ======== ================ =============== ================
tt        −0.25    −0.067           0.284           −8615
tt        +0.25    +0.205           0.245           +2943
ss_hot    −0.25    −0.054           0.290           −9426
ss_hot    +0.25    +0.282           0.168           +1736
ff_cold   −0.25    −0.028           0.253           −9131
ff_cold   +0.25    +0.230           0.223           +3554
========= ======== ================ =============== ================

The loop pulls an early start back within 32 bits but leaves a late start at 0.2 to 0.28 UI, and
the frequency at bit 32 shows the same asymmetry. The VCO's own vote steps are symmetric
(+0.691 % and −0.690 % for four votes at tt), so the cause lies in the votes or their timing and is
not found yet. The smallest margin, 0.17 UI at ss_hot, still leaves every bit correct.
