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
bench's half-rate run (bbpd_half_mux_delay_ps, Section 3) when that run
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

3. The bbpd at half rate
------------------------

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
ff_cold to 0.15 ns at ss_hot (Section 6). The multiplexers keep the sizes of commit f60ee04.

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

4. The 1 Gb/s lane
------------------

The lane bench runs the transistor lane at 1 Gb/s beside its 2 Gb/s transient, from the same
block measurements (benches/okapi_bench.py run_lane). The deck is the 2 Gb/s deck of
okapi/lane.py with the half_rate control high, and the bench transmitter sends the same PRBS7
bits (seeds 0x5A and 0x13) at a 1 ns UI with the same 30 ps edges. The transient covers the
same 175 bits from the first launch (32 settling, 127 checked and 16 for the demux's latency),
so it simulates 176 ns in place of 88 ns and costs about twice the CPU time. Its run folder is
lane_half, and the bench prints every figure of the 2 Gb/s transient again with a half\_
prefix. The 2 Gb/s deck and figures are unchanged: its deck text and figures, computed by the
code before and after this change on the same state and waveform, are identical.

The figures are taken as at 2 Gb/s, on the data bits and in the 1 ns UI, as listed below.

=============================== ================================= =================================
Figure                          2 Gb/s                            1 Gb/s
=============================== ================================= =================================
received bits                   rx_data0 to rx_data7 at each rise bits 0, 2, 4 and 6 of each byte
                                of div2, in time order            (d0 and d2 of two ring cycles)
bits checked                    127 after 32 settling bits        the same, in data bits
slicer-input eye                folded over the checked bits,     the same, 1 ns UI
                                500 ps UI
data sampling instants          ph0, ph2, ph4 and ph6 at the      ph0 and ph4 at the slicer pins,
                                slicer pins, plus the aperture    plus the aperture
margin, dither, lock point,     in the 500 ps UI                  in the 1 ns UI
walk, phase at bit 32
first eight ph0 periods, C1     from the start                    the same
move
energy                          supply charge over the 127        the same, over 127 ns
                                checked bits
=============================== ================================= =================================

4.1 Start
~~~~~~~~~

Both starts use the same start parameters (start_params.json). The 2 Gb/s start takes the
logic's cold_lock case and the 1 Gb/s start its half_cold_lock case, which run at once
(benches/blocks/cdr.py lock_state, with half_rate for the second). Each takes the band at
ready and the mean sampling phase of the +0.4 UI data start at the end of its quiet span after
ready. half_cold_lock records the same lock figures as cold_lock for this. The front end's eye
centre at 1 Gb/s comes from the eye_timing deck driven with the lane bits at 1 ns
(benches/eye_timing.py, run folder eye_timing_half), in the 1 ns UI, and the data delay puts
the first ph0 sample at the start phase from that centre in the same UI.

The ring runs at 500 MHz at both rates. When the 1 Gb/s lock ends on the 2 Gb/s lock's band,
the 1 Gb/s start therefore takes the 2 Gb/s start's settle run (vco.tune_settled: vctrl, clock
delay and the ring's .ic) and its supply drop, and prints half_start_settle_shared = 1. On
another band it settles the ring for its own band at the same target and supply drop. As at
2 Gb/s, C1 starts at the settle run's vctrl, and the model's vctrl at ready is printed beside
it (half_start_model_vctrl_v).

The model runs the same 200 bits at 1 Gb/s from the 1 Gb/s start (model.compare.lane_figures
with half_rate), with the phase-loop bench's parameters, for half_model_eye_error_pct and
half_model_margin_error_pct. The AMI comparison with the lane stays at 2 Gb/s.
benches/plot_eye.py --half draws the 1 Gb/s slicer-input eye from a run's lane folder.

4.2 Figures
~~~~~~~~~~~

The clean-clone run of commit b27e7c4 met every 1 Gb/s lane row at every corner with the VCO
extracted, and the datasheet (Section 6 there) gives its figures. It found 0 errors in 127 bits
at each corner, an eye of 706, 777 and 668 mVppd and 0.960, 0.956 and 0.954 UI (tt, ss_hot,
ff_cold), 6.66, 5.85 and 7.61 pJ/bit, and model errors of 1.4, 0.7 and 1.4 % in eye height and
0.4, 2.8 and 2.6 % in margin. The 1 Gb/s transient took 506, 454 and 612 CPU s, and the lane
bench 1574, 1472 and 1771 CPU s in all. At every corner the 1 Gb/s lock ended on the 2 Gb/s
band and shared its settle run. doc/eye_half_ss_hot.png shows the eye at ss_hot.

The hand runs below came first, on the circuit of commit f60ee04, before the later vote clock.

``signoff sim signoff/okapi.toml lane --corner C --out build/lane_C`` on the working tree above
commit f60ee04 (schematic lane with the VCO extracted and merged, and the model) met every lane
row at both rates at tt and ff_cold. Their figures are below.

=============================== ========= ========= ========= =========
Figure                          tt        tt        ff_cold   ff_cold
                                2 Gb/s    1 Gb/s    2 Gb/s    1 Gb/s
=============================== ========= ========= ========= =========
start band                      6         6         2         2
start phase (UI)                −0.012    +0.000    +0.001    −0.005
eye centre (UI)                 1.803     1.138     1.775     1.129
bit errors in 127 bits          0         0         0         0
eye height (mVppd)              700.5     706.2     658.7     666.1
eye width (UI)                  0.901     0.960     0.906     0.954
sampling margin (UI)            0.400     0.451     0.399     0.444
dither (UIpp)                   0.078     0.047     0.074     0.064
lane lock point (UI)            +0.009    +0.002    +0.011    +0.003
walk (UI)                       +0.021    +0.002    +0.010    +0.008
model lock point less lane (UI) −0.024    +0.001    −0.013    +0.001
first eight ph0 periods (ppm)   −963      −1405     −1906     −3154
C1 move (mV)                    −0.58     −1.05     −0.64     −0.20
mean f bits 0-31 (ppm)          −1171     −917      −2271     −1393
energy (pJ/bit)                 3.34      6.65      3.82      7.62
model eye error (%)             1.8       1.4       0.2       1.2
model margin error (%)          3.5       0.1       5.6       1.1
transient (CPU s)               342       610       360       705
=============================== ========= ========= ========= =========

At both corners the 1 Gb/s lock ended on the 2 Gb/s band, so the settle run was shared. The
whole bench took 1719 CPU s and 956 s of wall time at tt and 1874 CPU s and 1223 s at ff_cold
(run beside the test suite), with four workers, against 1131 to 1282 CPU s and 857 to 990 s in
the clean-clone run of d18fdcd. The 1 Gb/s transient outlasts the 2 Gb/s one by 270 to 350 s,
and the half-rate start added about 15 CPU s for its eye centre and 7 CPU s for its cold lock.
The energy per bit about doubles, because the lane draws nearly the same power at half the bit
rate. The dither is 39 and 37 ps at 2 Gb/s and 47 and 64 ps at 1 Gb/s (tt, ff_cold).

The first eight ph0 periods run further from 500 MHz at 1 Gb/s than at 2 Gb/s (−1405 and
−3154 ppm against −963 and −1906 ppm). The shared settle run holds the ring under the balanced
random votes of the full rate, in which all four slices vote, while at 1 Gb/s two slices vote
with two legs each, so the settled ring is likely not the equilibrium of the half-rate votes.
That explanation has not been tested by a run, and the first periods are no row of the
specification.

The same command at ss_hot (build/lane_ss_hot) failed before either transient, in the edge
balance bench of the lane's block runs (Section 6).

5. Model figures
----------------

The blocks bench of the clean-clone run of commit d18fdcd met the nine half-rate rows at every
corner on the model, and the datasheet (Section 6 there) gives its figures. The worst were a cold lock
of 35.13 µs, a wake of 20.60 µs, a rate change of 20.57 µs in the worse direction, no return
and no checker error over 2000 µs at +1000 ppm, AMI errors of 0.29 % in eye height and 1.3 % in
margin, and a tolerance of 0.564 UIpp at 5 MHz. That run took the multiplexer delay as an
estimate of 80 ps, before the bench of Section 3 measured it. The run of commit b27e7c4, with the
measured delay of a fraction of a picosecond and the later vote clock, gave the same cold lock,
wake and rate change within 0.01 µs, AMI margin errors of 1.4, 0.8 and 1.9 % and a tolerance of
0.633, 0.715 and 0.568 UIpp at 5 MHz, and dithers of 0.084, 0.054 and 0.094 UIpp.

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

6. Failures met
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

Edge balance at ss_hot. The first lane runs at 1 Gb/s, on the circuit of commit f60ee04, met
every row at tt and ff_cold, but at ss_hot the edge balance bench (benches/blocks/balance.py)
stopped before either transient with "the votes do not line up with the data's transitions
(latencies [])". In its first swept run transition 14 (slice 1, data edge at 15.164 ns, 48 ps
after the ph3 crossing) gave neither an up1 nor a dn1 vote in its vote period, while the other
42 transitions voted at a latency of two periods, and the votes left the bbpd about 0.39 ns
after vote_clk against 0.27 ns at tt. This is most likely the vote registers' setup failure
above, met on the full-rate path by an edge sample near its balance point.

With the later vote_clk the same bench failed again at ss_hot, with the same message, though
every transition now voted. The vote clock edge had moved from about 20 ps before the o1
crossing to 132 ps after it, so the votes of slice 0 came one vote clock period later than
those of the other slices, counted from their ring crossings, and the bench's one latency for
all four slices no longer fitted (3, 2, 2 and 2 periods). The bench now finds each slice's
latency and allows one period between slices and no more (``vote_latencies`` in
benches/blocks/balance.py, tests/test_balance.py). Read again with it, the failed run's sweep
gave every transition a vote.

7. Not yet covered
------------------

The AMI model is compared with the transistor lane at 2 Gb/s only. The four unused slicers stay
clocked at 1 Gb/s. Stopping each at its own clock pin, which the plan puts at about 6.2 pJ/bit
against 6.6, was not tried, so the energy is given one way only.
