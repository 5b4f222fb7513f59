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
bbpd's input multiplexer. That multiplexer is not simulated yet, so ``Params.mux_delay`` stays
empty and the model takes ``MUX_DELAY_ESTIMATE``, 80 ps at every corner: a transmission-gate 2:1
multiplexer and the inverter that restores its output, two gate delays of about 40 ps. Every
figure of the mode on the model rests on that estimate.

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
and the multiplexer delay with its mark as an estimate. With the vote gain at zero, the
half-rate cold lock and +1000 ppm cases fail (tests/test_logic_runner.py).

tests/test_half_rate.py checks the model against known answers: a channel-free ramp gives the
whole swing and an eye of one UI at 1 Gb/s, where the same ramp keeps a third of the swing at
2 Gb/s; a 1010 pattern sampled late or early moves the ring by a full up or dn step; a late
sample of 1100 votes up; the even bus bits continue the PRBS7 while a check of every bit does
not. A planted swap of d1 and d3 (tests/faults/model_half_edges_swapped.patch, applied to a copy)
makes the 1100 pattern vote the wrong way, and the test catches it.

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

5. Not yet covered
------------------

The transistor lane does not run at 1 Gb/s. The bbpd has no rate input on transistors,
rx_lane.sp does not wire the logic's half_rate, and the lane bench runs no 1 Gb/s transient, so
the rows half_prbs_corners, half_prbs_bits, half_eye_height_slow, half_eye_width_slow,
half_energy, half_model_eye_agrees and half_model_margin_agrees stand in signoff/pending. The
retime bench at half rate that R34 asks for and the CPU measure of R35 wait for the same part.
