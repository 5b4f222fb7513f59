Clocked logic: retime, bbpd, demux, div4, refbuf and pfd
========================================================

1. Design
---------

Every block is static CMOS on sg13_lv devices at minimum length. The flops are static
master-slave transmission-gate flops whose keepers are clocked inverters, so a keeper never
fights a pass gate. A flop group shares one clock and one clkb driver. The flops of div4 and pfd
carry an asynchronous reset that forces the master through a NAND and the slave through a NOR.

retime brings the eight slicer outputs to one window in two ranks. The first half of the period
(d0, e0, d1, e1) is held on ph6. All nine bits (the held four, d2, e2, d3, e3 and the next d0 as
d4) are then taken on ph3 of the following period. The outputs change together 0.25 to 0.5 ns
after ph3 and hold for 2 ns. Every phase enters through an identical two-inverter buffer, used
or not, so the eight phases see the same gate load. ph6 buffered once more is the vote clock
(vote_clk) of bbpd, held back by four more inverters. The timing budget of each capture is written beside the subcircuit.

bbpd has four identical slices. A slice forms x_left = e(i) xor d(i) and x_right = e(i) xor
d(i+1) with pass-gate XORs on shared complements. up is x_left and not x_right (the edge sample
equals d(i+1), so the clock is late), and dn is the reverse. Both are registered on vote_clk.
Behind the registers, two cross-coupled NANDs drive the output inverters. A vote can rise only
after the driver input of the other vote has gone high, so up and dn never overlap while the
registers change over.

The rate input of bbpd selects the 1 Gb/s inputs. With rate high, slice 0 takes d0, d1 and d2
and slice 2 takes d2, d3 and d4, and slices 1 and 3 take the inputs of slices 0 and 2, so their
votes, legs and pump cells repeat those of the active slices. Eight AOI22 multiplexers with
restoring inverters make the choice before the vote registers, so they cost setup time and no
latency, and vote_clk leaves retime through four extra inverters to give that time back
(doc/notes/half_rate.rst).

demux holds d0..d3 on the rising edge of div2 and launches the held word together with the
current word on the falling edge. div4 buffers ph0, divides by two into div2 (250 MHz) and
divides div2 by two into rx_clk (125 MHz), so every rx_clk edge follows a rising div2 edge. rst
high clears both outputs at once, whatever the clocks do. refbuf is two inverters. pfd is the
usual pair of resettable flops with d tied high, with the reset taken through a NAND and four
inverters of 0.2 um length. That holds both outputs high for 0.3 to 0.6 ns at zero phase
error, so a small error still gives a full pump pulse.

2. Ports
--------

The subcircuit lines are listed below.

.. code-block:: spice

   .subckt retime qd0 qd1 qd2 qd3 qe0 qe1 qe2 qe3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
   + d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk vdd vss
   .subckt bbpd d0 d1 d2 d3 d4 e0 e1 e2 e3 clk rate up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss
   .subckt demux d0 d1 d2 d3 div2 rx_data0 rx_data1 rx_data2 rx_data3
   + rx_data4 rx_data5 rx_data6 rx_data7 vdd vss
   .subckt div4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rst div2 rx_clk vdd vss
   .subckt refbuf ref_in ref vdd vss
   .subckt pfd ref fb up dn vdd vss

The ports have the meanings given in the following table.

======  =====================  =============================================================
Block   Port                   Meaning
======  =====================  =============================================================
retime  qd0..qd3               q of the data slicers on ph0, ph2, ph4, ph6
retime  qe0..qe3               q of the edge slicers on ph1, ph3, ph5, ph7
retime  ph0..ph7               VCO phases, one identical buffer each
retime  d0..d3, e0..e3         samples of one period, retimed to ph3 of the next period
retime  d4                     d0 of the following period, in the same window
retime  vote_clk               ph6 buffered, clock of the bbpd vote registers
bbpd    d0..d4, e0..e3         retime outputs of the same names
bbpd    clk                    vote_clk
bbpd    rate                   high for 1 Gb/s, from the logic's half_rate
bbpd    up0..up3               slice i saw a transition and e(i) = d(i+1): clock late
bbpd    dn0..dn3               slice i saw a transition and e(i) = d(i): clock early
demux   d0..d3                 retime outputs d0..d3
demux   div2                   div4 output
demux   rx_data0..rx_data3     d0..d3 of the earlier period
demux   rx_data4..rx_data7     d0..d3 of the later period
div4    ph0                    clock, through an input buffer
div4    ph1..ph7               dummy buffers that load each phase like ph0
div4    rst                    high clears div2 and rx_clk asynchronously
div4    div2, rx_clk           250 MHz and 125 MHz, full rail
refbuf  ref_in, ref            reference input (50 ohm source) and full-rail output
pfd     ref, fb                reference and rx_clk
pfd     up, dn                 ref leading gives up, fb leading gives dn
======  =====================  =============================================================

3. Timing
---------

Times are counted from the rising crossing of the slicer clock that takes d0 of a period, so
d(i) is sampled at i UI and e(i) at i + 0.5 UI. The pipeline is as follows.

==============================  ==================================================================
Event                           Time
==============================  ==================================================================
first rank (d0, e0, d1, e1)     ph6 of the same period, 3 UI
retimed word d0..d4, e0..e3     ph3 of the next period (5.5 UI) plus 0.25 to 0.5 ns
votes registered                vote_clk, ph6 of the next period (7 UI) plus 0.25 to 0.5 ns
votes full-rail                 within 0.7 ns of vote_clk, held until the next vote_clk edge
demux launch                    falling div2 edge, ph0 plus div4 delay
==============================  ==================================================================

The vote of slice i therefore comes (7 - i) UI plus 0.44 to 0.87 ns after the sample of d(i),
or (6.5 - i) UI plus the same after the edge sample e(i). The testbench reports the mean over the
four slices (bbpd_latency_ui) and the slice 0 value (bbpd_latency_max_ui).

The demux word launched on a falling div2 edge at ph0 of period p holds, in rx_data4..7, the
samples of period p - 2 and, in rx_data0..3, those of period p - 3. The later word therefore
leaves 2 periods after its d0 sample plus the div2 delay and the demux clock-to-out (about
0.7 ns at tt), and the earlier word one period later. Which pair of periods shares a word is
set by the div2 phase after reset. This order was checked with retime, div4 and demux run
together from switched slicer outputs at ss_hot and ff_cold. The retimed word changes 0.25 to
0.5 ns after ph3, and div2 moves 0.28 to 0.56 ns after ph0, so the demux captures with at least
1 ns of setup and 0.5 ns of hold.

4. Results
----------

The table below gives the figures of measure() on the schematic at each corner. The run is
``python3 benches/blocks/digital.py CORNER`` with the hand-run corner headers. It predates the
rate input and the later vote_clk, which raised the mean vote latency to 6.78, 7.34 and 6.42 UI
(tt, ss_hot, ff_cold). Those runs and the half-rate figures are in doc/notes/half_rate.rst.

==============================  ======  ======  =======  =========
Figure                          tt      ss_hot  ff_cold  Budget
==============================  ======  ======  =======  =========
bbpd wrong votes (of 16)        0       0       0        0
bbpd latency, mean (UI)         6.57    7.04    6.26
bbpd latency, slice 0 (UI)      8.00    8.44    7.72
retime latency, d0 (UI)         6.09    6.35    5.92
div2 after ph0 (ps)             393     563     284
rx_clk after div2 (ps)          327     473     232
demux clock-to-out (ps)         342     499     239
pfd reset pulse (ps)            423     596     305
refbuf delay (ps)               103     140     80
retime power (mW)               0.280   0.255   0.291    0.4
bbpd power (mW)                 0.140   0.142   0.110    0.8
demux power (mW)                0.052   0.055   0.055    0.3
div4 power (mW)                 0.156   0.141   0.173    0.3
pfd power (mW)                  0.030   0.027   0.033    0.1
refbuf power (mW)               0.010   0.010   0.011    0.1
phase load spread, retime (%)   0.08    0.08    0.08
phase load spread, div4 (%)     0.03    0.03    0.03
CPU time of measure() (s)       56      49      45
==============================  ======  ======  =======  =========

Power is taken at the operating rates. retime and bbpd run with the eight slicers on the vote
pattern, demux and div4 on bench phases with a new word every period, and refbuf and pfd at
125 MHz with zero phase error. The phase-load figures are the spread of the charge that each of
the eight phase sources delivers on a rising edge, with slicers and retime (retime) or div4
alone (div4) on the phases. The retime spread is a spread of 0.08 % between nearly equal
charges, at the solver's tolerance: writing the vote deck's PWL times as 1.16n instead of
1.160000e-09 adds one time step and moved it from 0.082 to 0.070 % at tt, and the order of the
netlist's elements alone moved bbpd power by 0.27 %.

5. Testbench
------------

benches/blocks/digital.py runs four plain decks at each corner (benches/decks/digital_votes.sp,
digital_half.sp, digital_divider.sp and digital_pfd.sp, the last one twice, for the normal and
the start-up case), all five runs at once. digital_half.sp repeats the vote deck with the rate
input high and 1 Gb/s data (doc/notes/half_rate.rst). The vote deck has eight slicers,
retime and bbpd on eight bench phases (50 ps edges through 50 ohm) and a differential data
pattern of 200 mVppd around 0.85 V with 80 ps edges through 50 ohm. The data is 0.1 UI early
for two periods and 0.1 UI late for the next two, and every slice sees a transition in each case.
A slice-period counts as wrong when its votes are not the expected full-rail levels from 0.7 ns
after its vote_clk edge to 0.1 ns after the next, or when up and dn are both above vdd/2 at any
time in that span. The divider deck runs div4 and demux with rst released after one ph0 edge
and asserted again while div2 and rx_clk are both high, and checks the division, the edge
alignment, the reset and four demux words. The pfd deck drives refbuf and pfd with one cycle of
ref leading fb by 1 ns, one lagging by 1 ns and two aligned, and raises when the polarity is
wrong. Any figure that cannot be found raises.

6. Design notes
---------------

Simulation time. The first flops had their own clock inverters and the first bbpd used static
XORs with private complements. With PSP models the vote deck cost about 3 s of CPU per ns.
Shared clkb drivers per flop group, pass-gate XORs on shared complements and no separate qb
inverters cut bbpd from about 380 to 260 transistors and retime from about 290 to 240, and
measure() now runs in 45 to 56 CPU seconds per corner.

Slow vote edges. Votes first settled 0.5 ns after the vote clock at tt and 0.7 ns at ss_hot,
which failed a window that opened 0.4 ns after the clock. The guard gates were NORs fed from the
slave storage node through the transmission gate, and each vote waited for the other output to
fall through a heavily loaded NOR. The guard is now a cross-coupled NAND pair on the flop
outputs, with the output inverters outside the loop and a stronger clkb driver. At ss_hot a
swap from dn to up still takes about 0.65 ns, because it passes one flop and three gates in
series. The check window therefore opens 0.7 ns after vote_clk and closes 0.1 ns after the next
edge, 1.4 ns of each 2 ns period.

Reset delay of the pfd. Four inverters of 0.5 um length gave a reset pulse of 850 ps at tt,
several times what the dead zone needs, and every pump pulse carried it. At 0.2 um the pulse is
0.3 to 0.6 ns over the corners.

Phase-load figure. The first load check integrated the magnitude of each phase current over
two periods and showed ph0 moving 2.7 % less charge into div4 than the other phases. Dummy
loads behind the dummy buffers did not change it, because it came from the coarse time steps
of the solver around edges that coincide with divider activity. The check now integrates the
signed current over each rising edge, which matches the charge that the solver moved, and the
spread is below 0.1 %. The dummy loads were taken out again.

Retime margin. Beyond the vote test, retime and bbpd were run with the slicer outputs replaced
by sources that switch a fixed delay after each slicer clock: 0, 50, 100 and 300 ps at ff_cold
and 100, 300, 400 and 550 ps at ss_hot. All 24 checked slice-periods of each run voted right.
