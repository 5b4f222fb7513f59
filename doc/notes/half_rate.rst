Half-rate mode
==============

1. Design
---------

In the half-rate mode the slice receives 1 Gb/s NRZ on the same channel, pads and reference as
at 2 Gb/s. The ring still runs at 500 MHz on the same band, so one unit interval of 1 ns spans
four of the ring's eight phase steps. Band search, PLL, lock detector, band retention and the
spread-spectrum exit are those of the full rate, and a rate change costs one idle and one wake
with the kept band, with no search. The mode is selected by CTRL[9] (half_rate).

The sampling and the votes change as below.

===================================== ========================= ==============================
Figure                                2 Gb/s                    1 Gb/s
===================================== ========================= ==============================
unit interval                         500 ps                    1 ns
data slicers                          ph0, ph2, ph4, ph6        ph0, ph4
edge slicers                          ph1, ph3, ph5, ph7        ph2, ph6
unused slicers                        none                      ph1, ph3, ph5, ph7, clocked
bbpd slices voting                    0 to 3, one leg each      0 and 2, two legs each
full vote on the ring                 about 0.75 %              about 0.75 %
full vote on C1                       4 µA for 2 ns             4 µA for 2 ns
vote latency                          slicer, retime and bbpd   the same plus the bbpd's
                                                                input multiplexer
data bits per rx_clk cycle            16                        8, word valid every second
===================================== ========================= ==============================

The bbpd's rate input, driven by the logic's half_rate output, feeds slice 0 with d0, d1 and d2
and slice 2 with d2, d3 and the next ring cycle's d0, in place of their quarter-rate inputs, and
holds slices 1 and 3 to no vote. Each active slice drives its own proportional leg and pump cell
and those of the idle slice beside it. A full vote therefore still moves the ring by about
0.75 %, and the charge of a vote into C1 doubles, which at half the transitions per second keeps
the integral gain of the full rate. +1000 ppm of data then holds about 2.5 to 3.2 mV on C1 and
two counts in the lock detector, as at 2 Gb/s. The dither in picoseconds stays near that of the
full rate, so in UI it about halves, and the proportional slew in UI per second halves, so the
jitter tolerance's corner moves down with the rate. Its stretch row is therefore held at 5 MHz
in place of 10 MHz.

No clkbuf output stops at half rate (design review R34). ph3 also clocks retime's second stage,
and every phase clocks a divider dummy, so the unused slicers stay clocked. The demux is
unchanged, and rx_data still carries d0 to d3 of two ring cycles a byte, of which d1 and d3 are
now edge samples.

1.1 Logic
~~~~~~~~~

CTRL[9] is the requested rate. The rate in force is a ref_clk register that takes the request
only while the sequencer is in OFF, IDLE or FAIL. A write made with enable, or in idle, therefore
takes effect at once, and a write made while the loop runs waits for the next idle, so the rate
never changes under a running phase loop. STATUS[12] reads the rate in force, and the output
half_rate drives the bbpd's rate input. The rx_clk domain is held in reset whenever the rate can
change, so the rate crosses into it without a synchroniser.

At half rate the word builder takes bits 0, 2, 4 and 6 of each byte, eight data bits per rx_clk
cycle, fills the 16-bit word every second cycle and marks it valid. The PRBS7 checker advances
on valid words only. With CTRL[9] low every register and output behaves as before, and the word
is valid on every cycle. The ports, registers and the crossing are in doc/notes/rtl.rst.

1.2 Model
~~~~~~~~~

``model.data.DataSource`` takes the rate (``rate=1e9``), and ``model.link.Link`` reads the
bbpd's rate input with the logic's other outputs (``Controls.half_rate``). At half rate the ring
samples ph0 and ph4 as data and ph2 and ph6 as edges, with the same phase delays, apertures and
offsets as at the full rate, and skips the odd phases. A vote counts two legs in the ring's step
and two pump cells on C1. The vote latency is the full rate's in time, plus the delay of the
bbpd's input multiplexers, ``Params.mux_delay``. ``Params.from_blocks`` takes it from the digital
bench's half-rate run (bbpd_half_mux_delay_ps, section "The bbpd at half rate") when that run
voted right. A parameter file without it takes ``MUX_DELAY_ESTIMATE``, which is 0 because the
multiplexers sit before the vote registers, and the case figures mark it as an estimate
(half_mux_delay_estimated). A delay from -25 ps to 2 UI is accepted. The small negative part
allows for the few picoseconds by which two runs on the same vote_clk can differ, and anything
earlier is refused.

The model's bus carries the decisions of ph0, ph2, ph4 and ph6 as the demux does, bit 0 a ph0
sample, so the logic's bits 0, 2, 4 and 6 are the data. ``model.link.data_bits`` picks the same
bits for the jitter tolerance and the logic bench's own PRBS7 check. The AMI model samples and
votes in the same way (doc/notes/ami.rst, Section 8).

2. Cases
--------

The logic bench (doc/notes/logic_bench.rst) runs the cases below at half rate, with no random
jitter or noise. The blocks bench runs the first four at every corner on that corner's
parameters, beside the full-rate cases.

================== ============================================ ===========================================
Case               Runs                                         Pass rule
================== ============================================ ===========================================
half_cold_lock     five cold starts, data 0.3 to 0.5 UI either  each reaches ready within 150 µs, no
                   side of the PLL's phase                      checker error and no ready drop for 10 µs
                                                                after, phase within ±0.25 UI
half_wake          one cold lock, then eight wakes over one     each wake within 25 µs, then as above for
                   lock window                                  2 µs
rate_change        a cold lock at 2 Gb/s, then an idle in which each wake within 25 µs with the band
                   the data and CTRL[9] change to 1 Gb/s, a     kept, the new rate in force before the
                   wake, and the same back to 2 Gb/s            exit, then as above for 2 µs
half_ppm_jitter    data at +1000 ppm with 0.2 UIpp of           no return to acquisition, no checker or
                   sinusoidal jitter at 1 MHz, 2000 µs from     harness error, 2000 µs simulated
                   ready
rate_write_in_lock CTRL[9] written in READY at 2 Gb/s, then the half_rate and STATUS[12] unchanged and no
                   same at 1 Gb/s back to 2 Gb/s                error or ready drop for 10 µs, the rate
                                                                taken in the next idle and the wake within
                                                                25 µs at the new rate
================== ============================================ ===========================================

The blocks bench also runs the AMI agreement at 1 Gb/s on the lane's bits from the eye centre,
and the jitter tolerance at 5 MHz with 5 ps rms of random jitter (model/jtol.py). It prints the
dither, the phase error's peak in the +1000 ppm case, the noise and jitter that the cases assume
and the multiplexer delay that the model took, marked when it is an estimate. With the vote gain at zero, the
half-rate cold lock and +1000 ppm cases fail (tests/test_logic_runner.py).

tests/test_half_rate.py checks the model against known answers: a channel-free ramp gives the
whole swing and an eye of one UI at 1 Gb/s, where the same ramp keeps a third of the swing at
2 Gb/s; a 1010 pattern sampled late or early moves the ring by a full up or dn step; a late
sample of 1100 votes up; the even bus bits continue the PRBS7 while a check of every bit does
not. A planted swap of d1 and d3 (tests/faults/model_half_edges_swapped.patch, applied to a copy)
makes the 1100 pattern vote the wrong way, and the test catches it.

The bbpd at half rate
---------------------

The rate input drives eight multiplexers that sit between retime and the slices, before the
vote registers. Each is an AOI22 on the static select and its complement, with an inverter
that restores the true output, so it gives its slice the input and its complement as the
slice's pass-gate XORs need them. The inputs that each multiplexer passes are listed below.

===========  ===========  ======  ======
Multiplexer  Slice input  2 Gb/s  1 Gb/s
===========  ===========  ======  ======
Xm0e         0 edge       e0      d1
Xm0r         0 right      d1      d2
Xm1l         1 left       d1      d0
Xm1e         1 edge       e1      d1
Xm2e         2 edge       e2      d3
Xm2r         2 right      d3      d4
Xm3l         3 left       d3      d2
Xm3e         3 edge       e3      d3
===========  ===========  ======  ======

Slices 0 and 2 keep d0 and d2 as their left inputs, and slices 1 and 3 keep d2 and d4 as their
right inputs, so at 1 Gb/s slice 1 sees d0, d1 and d2 as slice 0 does, and slice 3 sees d2, d3
and d4 as slice 2 does. The votes are registered on vote_clk at both rates, so the multiplexers
add no latency. They take setup time from the vote registers instead, because their two gates
and the four extra gate inputs on d1 and d3 lie in the path from retime to the registers. To
give that time back, vote_clk is held back by four further inverters in retime, 0.08 ns at
ff_cold to 0.15 ns at ss_hot (Section 4). The multiplexers keep the sizes of commit f60ee04.

benches/decks/digital_half.sp is the testbench. It holds the eight slicers, retime and bbpd of
digital_votes.sp on the same bench phases (50 ps edges through 50 ohm), with the same loads, and
drives rate high from a 100 ohm source. The data is 1 Gb/s NRZ of 200 mVppd around 0.85 V
with 80 ps edges through 50 ohm per side, bit k at 1 + k ns. Its transitions come 0.1 UI early
in ring periods 0 to 2 and 0.1 UI late in periods 3 and 4, and slices 0 and 2 each see
transitions and steady bits in both halves. ``half_vote_results`` in benches/blocks/digital.py
gives the figures below, and ``measure()`` runs the deck beside the full-rate decks, so the
blocks bench prints them at every corner.

============================  ====================================================================
Figure                        Measure
============================  ====================================================================
bbpd_half_wrong_votes         slice-periods of slices 0 to 3 that vote wrong, by the full rate's
                              window rule, where slices 1 and 3 must vote as slices 0 and 2
bbpd_half_latency_ps          left data sample of the slice (ph0 for slices 0 and 1, ph4 for 2
                              and 3) to its vote's rise from no vote, mean of the two pairs
bbpd_half_mux_delay_ps        bbpd_half_latency_ps less bbpd_latency_even_ps, the same measure on
                              slices 0 and 2 of the full-rate deck
bbpd_half_vote_setup_ps       last change of a vote register's input to the vote_clk edge, worst
bbpd_vote_setup_ps            the same on the full-rate deck
retime_half_d1_setup_ps       every change of qd1 to the next rising ck6 edge in retime, worst
retime_half_d1_hold_ps        the rising ck6 edge before each change of qd1 to the change, worst
retime_half_d3_setup_ps       as for d1, with qd3 on ck3
retime_half_d3_hold_ps        as for d1, with qd3 on ck3
============================  ====================================================================

A vote that turns over from up to dn waits for the other vote to fall in the break before
make, so the latency takes only votes that rise from no vote, at both rates. The wrong-vote
count must be 0 and the retime margins must be positive. The half-rate votes are not a row
of signoff/okapi.toml.

The figures below are on the schematic. The locked corners come from hand runs of
``python -m benches.blocks.digital CORNER`` on the circuit and bench of commit 8ef64dd
(build/hand/CORNER/digital), and the crossings from ``signoff sim tests/cases/crossings.toml
digital --corner CORNER --out build/crossings/bbpd/CORNER_digital`` on the same tree.

====================================== ====== ====== ======= ======= ==========
Figure                                 tt     ss_hot ff_cold ss_cold ff_hot_low
====================================== ====== ====== ======= ======= ==========
wrong votes, half rate                 0      0      0       0       0
wrong votes, 2 Gb/s                    0      0      0       0       0
vote latency, half rate (ps)           3607   3870   3435    3845    3548
the same at 2 Gb/s, slices 0, 2 (ps)   3607   3870   3435    3845    3548
multiplexer delay (ps)                 0.01   -0.00  -0.15   0.03    -0.07
vote register input to vote_clk (ps)   393    233    504     222     448
the same at 2 Gb/s (ps)                424    272    523     263     474
retime setup of d1 (ps)                987    988    988     967     989
retime hold of d1 (ps)                 1000   994    1003    1012    1000
retime setup of d3 (ps)                1250   1257   1246    1234    1250
retime hold of d3 (ps)                 737    727    744     746     739
bbpd latency at 2 Gb/s, mean (UI)      6.78   7.34   6.42    7.29    6.65
====================================== ====== ====== ======= ======= ==========

The multiplexer delay is a fraction of a picosecond at every corner, because both rates take
the vote from the same registers on the same clock edge. The model therefore adds almost
nothing to the half-rate latency. The retime captures of d1 and d3 keep the margins of the
full rate, since their slicers, clocks and retime paths do not change with the rate. With the later vote_clk the full
rate's mean latency rose by 0.15 to 0.24 UI over that of f60ee04, and lies 0.16 to 0.30 UI above
the 6.57, 7.04 and 6.26 UI (tt, ss_hot, ff_cold) of the bbpd before the multiplexers.

``signoff sim signoff/okapi.toml blocks --corner tt --out build/blocks_tt`` on the same tree met
all 29 of its rows. The model took 0.013 ps of multiplexer delay from its own digital run
(half_mux_delay_estimated 0) and gave a half-rate cold lock of 35.13 µs, a wake of 20.60 µs, a
rate change of 20.56 µs, AMI errors of 0.24 % and 1.35 % and 0.633 UIpp at 5 MHz.

3. Figures
----------

The blocks bench of the clean-clone run of commit d18fdcd met the nine half-rate rows at every
corner on the model, and the datasheet (Section 6) gives its figures. The worst were a cold lock
of 35.13 µs, a wake of 20.60 µs, a rate change of 20.57 µs in the worse direction, no return
and no checker error over 2000 µs at +1000 ppm, AMI errors of 0.29 % in eye height and 1.3 % in
margin, and a tolerance of 0.564 UIpp at 5 MHz. Every figure rests on the multiplexer delay
estimate of Section 1.2.

The dither came out above the plan's estimate of 0.035 to 0.057 UIpp. After cold lock it was
0.084, 0.054 and 0.096 UIpp at 1 Gb/s (tt, ss_hot, ff_cold), against 0.091, 0.051 and 0.121
UIpp at 2 Gb/s with the same measure, so in picoseconds it nearly doubles in place of staying
that of the full rate. The multiplexer estimate does not cause it: a hand run of
half_cold_lock on the tt parameters of that run, with ``mux_delay`` set to 0, gave 0.083 UIpp
against 0.084 with 80 ps. At half rate a ring cycle holds two votes of two legs each in place
of four votes of one leg, so the net step of a cycle comes in steps twice as coarse, and the
random part of the walk grows. That explanation has not been tested by a run. The +1000 ppm
case kept its phase error within 0.057 UI at every corner, and the dither is no row of the
specification.

4. Failures met
---------------

The first half-rate run of the model locked, but the bench's own PRBS7 check counted 4,572
errors in 32 µs. The model's bus word ended on the ph0 sample taken at the rx_clk edge, so its
bit 0 was a ph2 sample. At 2 Gb/s every bit is data, and the offset by one sample did not
matter. At half rate the even bits were then the edges. The bus now holds the last 17 samples,
and the sample taken at the edge waits for the next word, so bit 0 is a ph0 sample as the demux
gives it. The full-rate word is the same as before, bit for bit, and every full-rate case gave
the same figures and step counts on tests/cases/nominal_params.json.

Vote registers at ss_hot and ss_cold. In hand runs of the new bench on the circuit of commit
f60ee04, the half-rate deck missed the dn votes of slices 2 and 3 in period 3 at ss_hot, where
they turn over from up. The input of the dn register settled only 81 ps before vote_clk, after
the edge sample d3 had passed its multiplexer, the XOR gates, the restoring inverter and the
NOR. At the full rate the worst input came 121 ps before vote_clk at ss_hot, and the mean
latency rose from 7.04 to 7.09 UI as the registers' clock-to-output grew. At the ss_cold crossing
the full rate also voted one slice-period wrong with 115 ps. Resizing did not help at ss_hot.
Doubling the multiplexer made the full rate's worst input 27 ps later. A larger output
inverter, smaller data inputs with larger select devices, a transmission-gate multiplexer and
larger restoring inverters in the slices gave 6 to 78 ps at half rate, because larger gates
load d1 and d3 as much as they gain, and every one still missed the votes. vote_clk is now held back by four minimum inverters in retime, which
gives 222 to 504 ps at half rate and 263 to 523 ps at the full rate over the five corners, with
every vote right. The multiplexer sizes were left as they were. The full-rate vote latency grows
by the same delay, and the phase-loop bench measures it as before.

Latency comparison. The first half-rate latency took every rising vote, among them the turn-over
of slice 2 in period 3, while the full-rate slices 0 and 2 rise from no vote only. The turn-over
waits for the other vote to fall, and the difference read 34 ps at tt. Both sides now take only
votes that rise from no vote.

5. Not yet covered
------------------

The transistor lane does not run at 1 Gb/s. The bbpd has its rate input and rx_lane.sp wires
the logic's half_rate to it, but the lane bench runs no 1 Gb/s transient, so
the rows half_prbs_corners, half_prbs_bits, half_eye_height_slow, half_eye_width_slow,
half_energy, half_model_eye_agrees and half_model_margin_agrees stand in signoff/pending. The
CPU measure of R35 waits for the same part. The retime captures at half rate that R34 asks for
are in the section "The bbpd at half rate".
