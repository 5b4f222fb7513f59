=====================================
okapi-lock receive lane datasheet
=====================================

1. Description
==============

okapi-lock is a 2 Gb/s NRZ receive slice on IHP SG13G2 1.2 V CMOS. The data path is quarter rate:
eight StrongARM slicers sample the CTLE output on eight phases of a 500 MHz four-stage ring VCO,
0.5 UI apart. A dual-loop CDR recovers the clock. In frequency acquisition a charge-pump PLL
compares the VCO divided by four with the 125 MHz reference. A hysteresis lock detector, counting
2048 reference cycles, declares lock at a difference of at most one count and hands over to the
bang-bang phase loop, which it leaves again only at five counts or more. In the phase loop the
Alexander votes steer a proportional current straight into the ring and pump a small integral
current onto C1. The logic (rtl/) searches the VCO band, sequences the loops, keeps the band
through idle and checks PRBS7 on the received word. In the spread-spectrum mode (CTRL.ssc_en) the
lane tracks data with a triangular down-spread of 0 to −5000 ppm at 33 kHz against an unspread
reference, and the detector leaves the phase loop only at ten counts or more.

The VCO with its band DAC is drawn (layout/vco.py), and every lane and block figure simulates
its extraction (wiring capacitance from Magic, no wiring resistance). The other blocks are
simulated from their schematics (ngspice transient or AC on the kit's models, with estimated
wire loads and the junction areas that the kit's models compute from the device sizes). The
training figures come from the bit-by-bit model with the real logic around it.

2. Pins
=======

The pins of spice/rx_lane.sp are listed below.

============================ ========= ==============================================================
Pin                          Direction Function
============================ ========= ==============================================================
rxp, rxn                     in        line inputs, AC-coupled on the board, 50 Ω to vcm on chip
ref_in                       in        125 MHz reference
ibias                        in        50 µA bias current from the bench
en                           in        enable, high runs bias and VCO
rst                          in        divider reset, active high
fa_sel                       in        high selects the PLL (pfd, R and C2 in), low the phase loop
vc_hold                      in        high holds vctrl at vc_mid for band search
b3..b0                       in        VCO band, b0 is the LSB
rx_data0..rx_data7           out       recovered data at 250 MHz, rx_data0 earliest
div2, rx_clk                 out       VCO divided by two and by four
vdd, vss                     supply    1.14 to 1.26 V
============================ ========= ==============================================================

3. Operating conditions
=======================

The three locked corners are used for every run.

========= ======= ======= ============ ================ ============
Corner    MOS     vdd     Temperature  rppd, cap_cmim   Wire loads
========= ======= ======= ============ ================ ============
tt        typical 1.20 V  27 °C        typical          1.0
ss_hot    slow    1.14 V  105 °C       +10 %            1.1
ff_cold   fast    1.26 V  −40 °C       −10 %            0.9
========= ======= ======= ============ ================ ============

The wire factor scales the estimated wire loads of the blocks that are not drawn. The drawn VCO
has none, as its extraction carries its wiring. The VCO's band was also checked at every
crossing of process, supply (1.14 and 1.26 V) and temperature (−40 and 105 °C), and the other
blocks' shortest benches at the crossings of doc/notes/crossings.rst.

4. Lane
=======

The lane figures below come from the transient of the whole transistor lane at each corner, made
by ``signoff run signoff/okapi.toml`` within ``.ci/run`` in a clean clone of commit b27e7c4, with
the VCO extracted and its parallel transistors merged. That run ended with SIGNOFF PASS for both
configurations, with every row of the specification met at every corner, at 2 Gb/s and at
1 Gb/s (Section 6). The lane starts from the band that the logic found on the model (Section 5) and
from the model's mean sampling phase over 16 words once its phase loop has settled after ready.
Its ring, clock buffers and vote path start from settle runs of 40 ns under balanced random votes
at the lane's own supply, tuned within 150 ppm of 500 MHz (doc/notes/lane.rst, Sections 7 and 8).
Each run checks 127 bits of PRBS7 after 32 settling bits, with ngspice's devices silent, so it
proves no error rate below that count. The eye is measured at the slicer input over the checked
bits, and the sampling instant is the clock crossing at the slicer pin plus the slicer's aperture
delay. The lock point is the mean sampling phase from the eye centre over the checked bits, and
the walk is that mean less the start phase. The model rows run the bit-by-bit model on the same
200 bits from the same start, with its noise and jitter off, and the AMI rows run the AMI model
on the lane's pad responses, bits and start against the transistor lane.

.. begin table lane

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

============================================= ====== ====== ======= =============================
Figure                                        tt     ss_hot ff_cold Limit or goal
============================================= ====== ====== ======= =============================
bit errors in 127 bits                        0      0      0       0
eye height (mVppd)                            701    736    659     80 at ss_hot, VCO extracted
eye width (UI)                                0.901  0.901  0.906   0.55 at ss_hot, VCO extracted
sampling margin (UI)                          0.401  0.402  0.401
phase error at bit 32 (UI)                    −0.024 −0.045 +0.021
dither (UIpp)                                 0.078  0.048  0.076
lock point, mean over the checked bits (UI)   +0.008 −0.025 +0.011
walk from the start phase (UI)                +0.021 +0.004 +0.015  under 0.05
mean frequency, bits 0 to 31 (ppm)            −1095  −1523  −2282
mean frequency, first eight ph0 periods (ppm) −896   −1327  −1910   ±1000
move of C1 over the transient (mV)            −0.58  −0.49  −0.62   ±1
energy (pJ/bit)                               3.35   2.94   3.82    12 at tt
model eye height (mVppd)                      713    772    660
model sampling margin (UI)                    0.414  0.399  0.418
model eye error (%)                           1.8    4.9    0.1     20
model margin error (%)                        3.2    0.7    4.1     20
model lock point (UI)                         −0.013 −0.035 −0.002
model lock point less the lane's (UI)         −0.020 −0.010 −0.014  within 0.03
AMI eye height against the lane (%)           1.9    4.8    0.4
AMI sampling margin against the lane (%)      3.9    1.5    1.2
start band                                    6      13     2
start vctrl (V)                               0.609  0.561  0.644
start phase from the model (UI)               −0.013 −0.029 −0.004
============================================= ====== ====== ======= =============================

.. end table lane

The eye rows are met on the lane with the VCO extracted, as the specification holds them, and
doc/eye_ss_hot.png shows the eye at ss_hot from the same run. The lane's lock point lies within
0.03 UI of its eye centre, its walk under 0.05 UI and the model's lock point within 0.03 UI of the
lane's at every corner, and the model's sampling margin agrees with the lane's within 3.2, 0.7 and
4.1 %. C1 moves by less than 1 mV over the transient. The first eight ph0 periods run 896,
1,327 and 1,910 ppm slow on average, against ±1,000 ppm, which is the bang-bang loop's first swing
from where in its dither the lane starts (signoff/pending, review_lane_equilibrium). On the second
seed pair (victim 0x3c, aggressor 0x61, ``make seed-run``, by hand on commit 9e6e779, the same
circuit) the model's margin error was 1.6, 2.7 and 0.6 % (doc/notes/lane.rst, Section 5).

5. Training
===========

The logic (rtl/, top okapi_logic) trains the CDR around the bit-by-bit model in a cocotb bench
on Icarus. The figures below come from the blocks bench of the same run, which builds the model's
parameters from that corner's block benches and runs eleven cases of the logic bench on them,
seven at 2 Gb/s here and four at 1 Gb/s in Section 6. Every
figure is from the model with the logic. Cold lock is the worst of five data starts (0.3 to
0.5 UI either side of the PLL's phase), and no checker error may follow for 10 µs. Wake is the
worst of eight idle exits over one lock window. Drift wake searches at one temperature extreme and
wakes at the other, the worse direction. The +1000 ppm case runs 2 ms after lock with 0.2 UIpp of
sinusoidal jitter at 1 MHz and no random jitter or noise, so its zero is an estimate for the
4 million bits simulated and no more. The spread-spectrum rows run with ssc_en set, on data with
the down-spread and the same sinusoidal jitter (doc/notes/ssc.rst). Their cold lock is the worst
of eight starts spread over the period of the spread, their wake the worst of eight idle exits
over that period, and their hold and error rows come from 1 ms after lock, 2 million bits that
again give an estimate and no more. The lowest window count shows the margin to the exit of ten
counts.

.. begin table training

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

=================================== ====== ====== ======= =============
Figure (model with the logic)       tt     ss_hot ff_cold Limit or goal
=================================== ====== ====== ======= =============
cold lock (µs)                      35.07  35.07  35.06   150
wake (µs)                           20.54  20.55  20.53   25
wake after a temperature drift (µs) 20.54  20.53  20.53   25
returns to acquisition, +1000 ppm   0      0      0       0
time after lock, +1000 ppm (µs)     2000.3 2000.3 2000.3  2000
checker errors, +1000 ppm           0      0      0       0
cold lock, spread data (µs)         36.08  36.08  36.08   150
wake, spread data (µs)              21.55  21.54  21.55   25
returns to acquisition, spread      0      0      0       0
time after lock, spread (µs)        1000.3 1000.3 1000.3  1000
checker errors, spread              0      0      0       0
lowest window count, spread         −8     −8     −8      above −10
=================================== ====== ====== ======= =============

.. end table training

The logic bench (benches/logic.py) runs sixteen cases once, on parameters generated at tt
(tests/cases/nominal_params.json), and gave 0 failures in 16 cases and no unknown output bit
after reset in the same run. The cases are cold lock, wake over eight reference phases, drift
wake, the +1000 ppm case, the three spread-spectrum cases, the five half-rate cases of
Section 6, a band target 0.2 % from a band,
corrupted data at wake, a calibration that cannot succeed (cal_fail within 2048 reference
cycles) and the Icarus reset test with rx_clk stopped. With the vote gain at zero, cold lock,
wake, the +1000 ppm checker count and the spread-spectrum hold fail
(tests/test_logic_runner.py). doc/training_tt.png shows a cold lock on the model and
doc/margin_tt.png the model's margin scan at tt, marked at the mean sampling phase over 16
words once the phase loop has settled after ready (lock_settled_phase_ui). doc/training_ssc_tt.png shows the first cold
lock of the ssc_track case under the spread, followed by two periods of tracking in which vctrl
follows the spread's triangle. Both training plots come from the model with the logic at tt, in
the run ``python3 benches/plot_model.py`` on tests/cases/nominal_params.json.

The IBIS-AMI receive model (ami/, doc/notes/ami.rst) takes the same parameters, with the
CTLE's transfer fitted from the pads to the slicer input as one zero and two poles. The blocks
bench feeds AMI_GetWave the unmodified channel at the pads with the lane's bits from the eye
centre, and compares its slicer-input eye and sampling margin with the bit-by-bit model's on the
same bits. Both are model figures, and the AMI rows therefore measure the port and the CTLE
fit, not the transistors. The lane table above gives the AMI model against the transistor lane
on the lane's own bits and start (doc/notes/ami.rst, Section 7), for information. doc/ami_eye_tt.png shows the host's input at the pads and the
model's output at tt, on the parameters of the same run.

.. begin table ami

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

=========================== ===== ====== ======= =============
Figure (model)              tt    ss_hot ff_cold Limit or goal
=========================== ===== ====== ======= =============
AMI eye height (mVppd)      714   771    662
model eye height (mVppd)    713   771    660
eye height error (%)        0.11  0.06   0.32    20
AMI sampling margin (UI)    0.413 0.385  0.418
model sampling margin (UI)  0.415 0.397  0.421
sampling margin error (%)   0.5   3.0    0.8     20
CTLE fit, zero (GHz)        0.25  0.21   0.32
CTLE fit, first pole (GHz)  0.54  0.42   0.77
CTLE fit, second pole (GHz) 1.92  1.77   1.91
CTLE fit, rms residue (mV)  0.54  1.09   0.57
=========================== ===== ====== ======= =============

.. end table ami

The jitter tolerance is measured on the model alone (model/jtol.py, doc/notes/jtol.rst), with the
CDR in its state at ready: band held, phase loop closed and C1 at 500 MHz. The data carries
sinusoidal jitter, and the tolerance is the largest amplitude with no PRBS7 error in the bits
checked after the settling bits. The search assumes the random jitter on every sampling instant
given in the table (fixed seed) and no voltage noise, so each figure is an estimate for that bit
count and no more. doc/jtol_tt.png and doc/jtol_tt.csv give the curve at tt from 100 kHz to
50 MHz (``make jtol``).

.. begin table jtol

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

============================== ====== ====== ======= =============
Figure (model)                 tt     ss_hot ff_cold Limit or goal
============================== ====== ====== ======= =============
tolerance at 10 MHz (UIpp)     0.604  0.612  0.592   0.3, stretch
random jitter assumed (ps rms) 5.0    5.0    5.0
voltage noise assumed (mV rms) 0.0    0.0    0.0
settling bits a trial          32768  32768  32768
bits checked a trial           262144 262144 262144
trials of the search           12     12     12
============================== ====== ====== ======= =============

.. end table jtol

6. Half-rate mode
=================

With CTRL[9] (half_rate) set, the lane receives 1 Gb/s NRZ on the same channel, pads and
reference. The ring still runs at 500 MHz on the same band, so the band search, the PLL, the
lock detector and the band kept through idle are those of the full rate. The slicers on ph0 and
ph4 sample the data and those on ph2 and ph6 the edges between them. The bbpd's rate input,
driven by the logic's half_rate output, feeds slice 0 with d0, d1 and d2 and slice 2 with d2,
d3 and the next ring cycle's d0. Slices 1 and 3 then take the inputs of slices 0 and 2, so
they make no vote of their own and their proportional legs and pump cells repeat the active
slices' votes, and a full vote still moves the ring by about 0.75 %. The four slicers on the odd
phases stay clocked. The logic takes bits 0, 2, 4 and 6 of each rx_data byte
and fills its 16-bit word every second rx_clk cycle.

The bit is written with enable or in idle. A write while the loop runs is held until the next
idle, so the rate never changes under a running phase loop, and a rate change is an idle and a
wake with the kept band. STATUS[12] reads the rate in force.

The figures below come from the blocks bench of the run of Section 4, on the model with the
logic and on that corner's block figures, except the tolerance and AMI rows, which come from the
model alone. The bbpd's rate multiplexers sit before its vote registers, which take
vote_clk at both rates, and its half-rate testbench on the schematic (digital_half.sp) gives
their delay in the vote latency as a fraction of a picosecond at every corner. The model takes
that delay, and the bbpd rows below come from the testbench (doc/notes/half_rate.rst). The cases assume no
random jitter and no voltage noise, and the +1000 ppm case carries 0.2 UIpp of sinusoidal jitter
at 1 MHz, so its zero errors are an estimate for the 2 million bits simulated and no more. The
tolerance search assumes 5 ps rms of random jitter on every sampling instant. The dither is the
peak-to-peak wander of the data sampling phase over the second half of the 10 µs after ready,
worst of five cold starts, with data at the reference frequency, at each rate in its own UI.

.. begin table half

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

=============================================== ====== ====== ======= =============
Figure (model)                                  tt     ss_hot ff_cold Limit or goal
=============================================== ====== ====== ======= =============
cold lock (µs)                                  35.13  35.13  35.12   150
wake (µs)                                       20.60  20.60  20.60   25
rate change through idle, worse direction (µs)  20.56  20.57  20.57   25
returns to acquisition, +1000 ppm               0      0      0       0
time after lock, +1000 ppm (µs)                 2000.3 2000.3 2000.3  2000
checker errors, +1000 ppm                       0      0      0       0
phase error peak, +1000 ppm (UI)                0.046  0.034  0.057
dither after cold lock (UIpp)                   0.084  0.054  0.094
dither after cold lock, 2 Gb/s (UIpp)           0.089  0.044  0.121
AMI eye height (mVppd)                          695    772    660
model eye height (mVppd)                        696    772    658
eye height error (%)                            0.24   0.03   0.29    20
AMI sampling margin (UI)                        0.457  0.460  0.440
model sampling margin (UI)                      0.451  0.464  0.449
sampling margin error (%)                       1.4    0.8    1.9     20
tolerance at 5 MHz (UIpp)                       0.633  0.715  0.568   0.3, stretch
random jitter assumed, tolerance (ps rms)       5.0    5.0    5.0
bits checked a trial, tolerance                 131072 131072 131072
random jitter assumed, cases (ps rms)           0.0    0.0    0.0
voltage noise assumed (mV rms)                  0.0    0.0    0.0
bbpd wrong votes, schematic                     0      0      0       0
bbpd vote latency, schematic (ps)               3607   3870   3435
multiplexer delay, less 2 Gb/s, schematic (ps)  0.0    −0.0   −0.1    −25 to 1000
vote register input to vote_clk, schematic (ps) 393    233    504     150
the same at 2 Gb/s, schematic (ps)              424    272    523     150
retime setup of d1, schematic (ps)              987    988    987     100
retime hold of d1, schematic (ps)               1000   994    1003    100
retime setup of d3, schematic (ps)              1250   1257   1246    100
retime hold of d3, schematic (ps)               737    727    744     100
=============================================== ====== ====== ======= =============

.. end table half

The lane bench runs the transistor lane at 1 Gb/s beside its 2 Gb/s transient, from the same
block runs and with the VCO extracted (doc/notes/half_rate.rst, Section 4). It starts from the
band and settled sampling phase of the logic's half-rate cold lock on the model, and from the
2 Gb/s start's settled ring where the band is the same. It checks 127 bits of PRBS7 after 32
settling bits, with ngspice's devices silent, so it proves no error rate below that count. The
eye, margin and lock point are taken on the data bits in the 1 ns UI, and the energy over the
127 checked bits. The model rows run the bit-by-bit model at 1 Gb/s on the same bits from the
same start.

.. begin table half_lane

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

============================================= ====== ====== ======= =============================
Figure                                        tt     ss_hot ff_cold Limit or goal
============================================= ====== ====== ======= =============================
bit errors in 127 bits                        0      0      0       0
eye height (mVppd)                            706    777    668     80 at ss_hot, VCO extracted
eye width (UI)                                0.960  0.956  0.954   0.55 at ss_hot, VCO extracted
sampling margin (UI)                          0.452  0.451  0.442
phase error at bit 32 (UI)                    −0.003 −0.006 +0.010
dither (UIpp)                                 0.048  0.032  0.064
lock point, mean over the checked bits (UI)   +0.001 −0.010 +0.005
walk from the start phase (UI)                −0.001 −0.010 +0.009
mean frequency, bits 0 to 31 (ppm)            −930   −1180  −1289
mean frequency, first eight ph0 periods (ppm) −1378  −1158  −1963
move of C1 over the transient (mV)            −1.35  −0.74  +0.48
energy (pJ/bit)                               6.66   5.85   7.61    12 at tt
model eye height (mVppd)                      696    772    658
model sampling margin (UI)                    0.453  0.464  0.453
model eye error (%)                           1.4    0.7    1.4     20
model margin error (%)                        0.4    2.8    2.6     20
model lock point (UI)                         +0.005 −0.000 +0.001
model lock point less the lane's (UI)         +0.004 +0.010 −0.004
start band                                    6      13     2
start vctrl (V)                               0.609  0.561  0.644
start phase from the model (UI)               +0.002 −0.000 −0.004
ring settle run shared with 2 Gb/s (1 = yes)  1      1      1
============================================= ====== ====== ======= =============================

.. end table half_lane

Every 1 Gb/s lane row is met at every corner, with 0 errors in 127 bits, an eye of 777 mVppd
and 0.956 UI at ss_hot and 6.66 pJ/bit at tt. The energy per bit about doubles against the
2 Gb/s lane's, because the ring, the clock buffers and all eight slicers run as at 2 Gb/s. The
eye is wider and taller than at 2 Gb/s, because the channel loses less at 500 MHz and the CTLE
keeps its setting. doc/eye_half_ss_hot.png shows the 1 Gb/s eye at ss_hot from the same run.

7. Logic
========

The registers of okapi_logic are listed below. They are 16 bits wide on a simple bus on ref_clk
(reg_write, reg_addr[3:0], reg_wdata, reg_rdata).

===== ============ ====== ==================================================================
Addr  Name         Access Fields
===== ============ ====== ==================================================================
0     CTRL         rw     [0] enable, [1] idle, [2] force_band, [3] ssc_en, [7:4] forced
                          band, [8] clear_errors (write 1), [9] half_rate (1 Gb/s, taken
                          in OFF, IDLE and FAIL, else at the next idle)
1     STATUS       ro     [3:0] state, [4] ready, [5] cal_fail, [6] locked, [7] checker
                          synced, [11:8] band, [12] active rate (1 for 1 Gb/s)
2     COUNT_DIFF   ro     rx_clk count of the last lock window minus 2048, signed
3     ERRORS       ro     checker bit errors since the last fresh sync, saturating
4     FA_RETURNS   ro     returns from lock to acquisition since enable or wake, saturating
5     SEARCH_COUNT ro     rx_clk count of the last search step
===== ============ ====== ==================================================================

The state codes are 0 OFF, 1 START, 2 SEARCH, 3 PLL, 4 LOCK, 5 TRACK, 6 READY, 7 IDLE and
8 FAIL. The sequence and the crossings are described in doc/notes/rtl.rst. Yosys (read_slang,
generic cells) synthesises okapi_logic to 1917 cells with 405 flops and no latch (tests/rtl/run.sh).

The logic goes through the kit's stock OpenROAD flow (flow/, ``make flow``, doc/notes/flow.rst)
at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5 % derate on every
delay. ref_clk is timed at 125 MHz and rx_clk at 200 MHz, the top of the VCO's range. The figures
below come from the flow bench of the run of Section 4, on the routed and extracted block. The
deck's density rules are left to the chip's fill, and LVS is not run because the flow's
``make lvs`` fails as installed.

.. begin table flow

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

======================================== ====== ==========
Figure                                   Value  Limit
======================================== ====== ==========
routing and layout-rule violations       0      0
antenna violations                       0      0
worst setup slack (ns)                   0.542  at least 0
worst hold slack (ns)                    0.104  at least 0
setup slack, slow corner (ns)            0.542
setup slack, fast corner (ns)            0.737
hold slack, slow corner (ns)             0.249
hold slack, fast corner (ns)             0.104
density markers, left to the chip's fill 14
standard cells                           2636
cell area (µm²)                          44990
die area (µm²)                           126185
CPU time (s)                             436
======================================== ====== ==========

.. end table flow

8. Blocks
=========

The block figures below come from the blocks bench of the same run. Each block is loaded by its
next stage, and its clocks and data come through a source impedance with real edges. Targets are
design goals, not limits of the specification.

.. begin table blocks

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

================================= ====== ====== ======= ====================
Figure                            tt     ss_hot ff_cold Limit or goal
================================= ====== ====== ======= ====================
termination (Ω per side)          50.0   54.4   45.9    50 ±10 %
pad capacitance (fF)              201    218    184     200
CTLE peak (GHz)                   0.92   0.78   1.09    1.0 ±20 %
CTLE peaking (dB)                 4.9    4.8    4.9     4 to 6
CTLE 1 dB compression (mVppd)     1170   1133   1146    1140
CTLE power (mW)                   2.96   2.58   3.42    3.0
vcm (V)                           0.80   0.76   0.84    0.75 to 0.85
vc_mid (V)                        0.60   0.57   0.63    0.60
slicer aperture (ps)              32     37     28
slicer clk-to-q, 20 mV (ps)       166    240    124     250
VCO band                          6      13     2
VCO band position                 0.51   0.45   0.57    0.25 to 0.75 (limit)
VCO fine range (± %)              12.6   7.6    15.1    10
Kvco at 0.6 V (MHz/V)             256    154    299     200
Kvco ratio over 11 points         1.08   1.32   1.06    2
largest band step (%)             4.6    3.2    5.1     6.5
full up vote, static (%)          +0.68  +0.39  +0.83   +0.75
full dn vote, static (%)          −0.70  −0.41  −0.84   −0.75
drift −40 to 105 °C (%)           0.08   4.65   0.25    5
VCO start from idle (ns)          70     83     62      1000
VCO power (mW)                    1.12   1.00   1.27    2.5
clkbuf delay (ps)                 277    364    213
clkbuf edge, 20 to 80 % (ps)      54     76     38      40 to 60
phase skew (ps)                   9.0    5.0    12.2
full up vote, phase loop (%)      +0.69  +0.40  +0.82
full dn vote, phase loop (%)      −0.69  −0.42  −0.81
half-difference of the two (%)    0.69   0.41   0.82    0.75
term common to both (%)           +0.003 −0.010 +0.006
up settle in span (%)             −3     −4     −1
dn settle in span (%)             1      −1     3
random-vote offset (ppm)          +219   +46    +181
fitted term per up vote (%)       +0.692 +0.400 +0.824
fitted term per dn vote (%)       −0.686 −0.419 −0.813
fitted term per vote change (ppm) +364   +275   +241
replay of the up segment (%)      −0.00  −0.00  0.00    5
replay of the dn segment (%)      0.00   0.00   0.00    5
replay of the random segment (%)  −0.00  0.00   0.00    5
edge sample to half the step (UI) 7.8    8.5    7.3     9
wrong bbpd votes                  0      0      0       0
bbpd vote latency, mean (UI)      6.8    7.3    6.4     5
pfd reset pulse (ps)              423    596    305
pfd start slip (cycles)           0.01   0.02   −0.00   under 1.5
loop filter R (kΩ)                4.95   5.52   4.41
loop filter C1 (pF)               24.3   26.7   21.9    about 20
pump Ipfd up (µA)                 93     91     95      100
pump Ibb per slice (µA)           1.01   0.97   1.07    1
pump up/down mismatch (%)         3.5    4.3    3.9     5
PLL bandwidth (MHz)               5.37   5.71   5.16    at most 6
PLL damping                       0.84   0.97   0.72    at least 0.7
================================= ====== ====== ======= ====================

.. end table blocks

The VCO rows come from the drawn VCO's extraction. The phase-loop rows come from transistor runs
of vco, clkbuf, eight slicers, retime and bbpd together (benches/blocks/phase_loop.py), two segment
runs side by side from the state of one placing run,
which the model takes its latency and three vote terms from: one per up vote, one per dn vote
and one per vote change, fitted to the run's own vote sequence, whose replay of the up, dn and
random segments each row holds within 5 % (doc/notes/phase_loop.rst, Section 9). The votes steer
current into pn, the bias of a small starver beside every ring starver, so the ring follows a
vote within about two UI. The latency, from an edge sample to the time at which half the
difference of the up and dn responses reaches half its step, is 7.3 to 8.5 UI, of which the
bbpd's own vote latency (the row below it) takes 6.4 to 7.3 UI. That is within the 9 UI aim of
the design review and over the 5 UI that the jitter budget assumed. The vote clock that gives the
bbpd's rate multiplexers their setup time added 0.15 to 0.3 UI (doc/notes/half_rate.rst,
Section 6). f0 is read on a ring that has
settled from its start and before any data edge, and the term that the two vote signs share is
under 0.01 %. The steps are fitted over the second half of eight periods of one-sign votes, a
segment that the bench lengthens where a step still moves by more than a tenth of the static
step or 50 ppm (the settle rows), and the random-vote offset is read once vr has settled under
the random votes (doc/notes/phase_loop.rst, Sections 2 and 8). The full vote moves the ring by about 0.4 % at ss_hot and
0.8 % at ff_cold around the 0.75 % aim, because at ss_hot the ring runs in band 13 with the
least headroom on its starvers and the vote moves only the NMOS side. The CTLE peak leaves its
±20 % window at ss_hot. With the drawn VCO, Kvco and the fine range fall below their goals at
ss_hot, and the phase skew grows to 5 to 11 ps.

The VCO holds its band over temperature. With the band and vctrl fixed, its frequency moves by
4.5 % or less from −40 to 105 °C at every locked corner's process and supply, and every crossing
of process, supply and temperature has a band with 500 MHz between 0.37 and 0.62 of its fine
range (row vco_band_crossings, doc/notes/vco.rst and doc/notes/vco_layout.rst). The other blocks'
crossings are in doc/notes/crossings.rst.

9. VCO layout
=============

layout/vco.py draws the VCO with its band DAC from the kit's PCells (doc/vco_layout.png). The
ring, the band-DAC mirrors and the vote legs stand in pairs of pmos and nmos rows with a
channel beside each row, and every net of several pairs runs on a Metal4 trunk at the right.
The vote nodes pn, vr and vdum run between grounded shield tracks and trunks, and the vote lines
in lanes of their own, so that each line and its complement couple alike into every node of the
bias chain.
One ring stage is drawn once and stepped eight times, and the eight phase tracks are equally
long. doc/notes/vco_layout.rst describes the floorplan and the failures met while drawing. The
figures below come from ``signoff run signoff/okapi_vco.toml`` in the run of Section 4 and from
its extraction (C only), with layout/wiring.py for the capacitance of single nets.

===================================== ==================== ==============================
Figure                                Value                Limit
===================================== ==================== ==============================
size (µm)                             227.9 x 206.2
area (µm²)                            46367
DRC errors, kit deck                  0                    0
LVS                                   match                match
wiring capacitance, all nets (fF)     2724
phases o0..o7 (fF each)               25.4 to 26.5
vote inputs up0..dn3 (fF each)        9.5 to 11.3
ctl, pb, nb (fF)                      204, 201, 186
pn, vr (fF)                           177, 122
vote-line imbalance, ctl, vr, pn (fF) 0.009, 0.001, 0.038  at most 0.05 each
band position, tt                     0.52                 0.25 to 0.75
band position, ss_hot                 0.46                 0.25 to 0.75
band position, ff_cold                0.57                 0.25 to 0.75
===================================== ==================== ==============================

The band position is that of vco_band_centre_drawn, the band search on the extracted VCO alone,
fed from the bias block and the bench current and loaded by the clock buffer, both simulated from
their schematics. The planted fault tests/faults/vco_missing_via.patch leaves out one via2 on a
cross-coupling gate's riser, and LVS fails on it.

The lane with the VCO extracted is compared below with the last lane on the schematic VCO, the
run of commit 50ba9b2. That VCO carried 6 fF of estimated wire on each phase and narrower
starvers, and the schematic alone cannot stand in for the drawn one: without its wiring it runs
faster than its slowest band at 500 MHz (run build/lane_schematic).

=================================== ===================== =====================
Figure                              schematic, 50ba9b2    extracted, 516c4e0
                                    tt / ss_hot / ff_cold tt / ss_hot / ff_cold
=================================== ===================== =====================
bit errors in 127 bits              0 / 0 / 0             0 / 0 / 0
eye height (mVppd)                  696 / 735 / 659       699 / 735 / 657
eye width (UI)                      0.90 / 0.90 / 0.91    0.90 / 0.90 / 0.91
sampling margin (UI)                0.34 / 0.32 / 0.36    0.33 / 0.35 / 0.30
energy (pJ/bit)                     3.18 / 2.80 / 3.66    3.25 / 2.85 / 3.72
start band                          8 / 13 / 5            7 / 13 / 3
VCO power (mW)                      0.88 / 0.79 / 1.05    1.00 / 0.88 / 1.15
VCO start from idle (ns)            44 / 49 / 39          71 / 83 / 62
random-vote offset (ppm)            -653 / -562 / -741    -827 / -1037 / -570
=================================== ===================== =====================

10. CPU time
============

The blocks and lane benches run their independent ngspice runs in parallel, one folder and one
ngspice thread a run, and every bench of the sign-off draws on one count of runs, as many at
once as the machine has cores (doc/notes/benches.rst). The VCO in every run is its extraction
with exactly parallel transistors merged.
Each cell below gives the CPU seconds of a part's runs and the wall seconds that the part took,
per corner, from the same run.

.. begin table cpu

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

===================================================== ========== =========== =========== ==========
Bench (CPU / wall s)                                  tt         ss_hot      ff_cold     Budget
===================================================== ========== =========== =========== ==========
blocks, whole bench                                   905 / 1082 877 / 1226  1011 / 1188 720 / 300
blocks: VCO operating point, before the phase loop    77 / 707   107 / 898   91 / 832
blocks: VCO characterisation, beside the phase loop   72 / 174   59 / 166    98 / 258
blocks: VCO table for the model                       59 / 88    45 / 49     55 / 40
blocks: phase-loop runs                               212 / 252  199 / 274   252 / 295
blocks: model cases with the logic                    163 / 112  161 / 54    162 / 56
lane, start state and transient                       1574 / 997 1472 / 1046 1771 / 1194 1200 / 720
lane: phase-loop runs, beside the start and transient 234 / 195  197 / 182   246 / 211
lane: transient                                       296 / 327  266 / 275   339 / 355
lane: 1 Gb/s transient, beside the 2 Gb/s one         506 / 538  454 / 462   612 / 622
===================================================== ========== =========== =========== ==========

.. end table cpu

The vote fault (tests/faults/vco_vote_reference_width.patch) reruns blocks at every corner in the
faults stage, tt and ss_hot side by side and then ff_cold, and its chain per corner took the CPU
and wall seconds below in the same run.

.. begin table cpu_faults

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

================================================== ========== ========== ==========
Vote fault (CPU / wall s)                          tt         ss_hot     ff_cold
================================================== ========== ========== ==========
blocks, whole bench                                1123 / 473 1008 / 441 1251 / 469
blocks: VCO operating point, before the phase loop 103 / 140  109 / 147  111 / 97
blocks: phase-loop runs                            374 / 274  334 / 240  462 / 319
blocks: model cases with the logic                 170 / 58   160 / 53   164 / 52
================================================== ========== ========== ==========

.. end table cpu_faults

The benches that run once, or once a sample or crossing, took the CPU and wall seconds below.

.. begin table cpu_other

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

============================== ======== ======== ==========
Bench                          CPU s    Wall s   Budget
============================== ======== ======== ==========
offsets, each of 10 samples    20 to 22 11 to 18 60 / 60
vco_band, each of 12 crossings 20 to 33 21 to 37
logic                          172      174      180 / 180
flow                           436      285      1200 / 720
drawn VCO, each corner         27 to 31 35 to 44
============================== ======== ======== ==========

.. end table cpu_other

The sign-off took the CPU seconds below, from each bench log's own total, against the bar of
16,000 and the aim of 12,000. In the clean-clone run of commit b27e7c4, with an empty HOME on an
otherwise idle machine of 8 cores, ``.ci/run`` took 2167 s (36 minutes) of wall time: 20 minutes
(1229 s) in the benches of okapi.toml and 15 (917 s) in its planted faults, against the aim of 30
minutes for the whole of it and the 50 minutes allowed with the half-rate mode
(doc/notes/benches.rst, Section 7.10; signoff/pending, ci_time). The 1 Gb/s transients took 1572
CPU s of the 12,765, and the half-rate model cases, tolerance and AMI runs about 70 CPU s of each
blocks run.

.. begin table cpu_totals

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

================================= ========== =====
Part of the sign-off              Bench runs CPU s
================================= ========== =====
okapi.toml, benches               30         8753
okapi.toml, planted faults        15         3925
okapi_vco.toml, benches and fault 3          87
sign-off in all                              12765
================================= ========== =====

.. end table cpu_totals

11. Sign-off rows
=================

Every row of the specification is listed below with its figures at each corner from the run of
Section 4, as ``signoff run signoff/okapi.toml`` wrote them to spec/values.csv. A row run over
samples or crossings shows its least and greatest figure. signoff/pending lists every row that is
not met or not built yet, with its reason.

.. begin table spec

Generated by okapi/datasheet.py from the sign-off run of commit b27e7c4 (spec/values.csv and the
benches' logs). Edit the generator, not this table.

======================== ================ ================ ================ ============= =============
Row                      tt               ss_hot           ff_cold          Limit         Unit
======================== ================ ================ ================ ============= =============
prbs_typical             0                                                  at most 0     errors
prbs_corners             0                0                0                at most 0     errors
prbs_bits                127              127              127              at least 127  bits
eye_height_slow                           735.5                             at least 80   mVppd
eye_width_slow                            0.9005                            at least 0.55 UI
energy                   3.345                                              at most 12    pJ/bit
model_eye_agrees         1.765            4.893            0.1236           at most 20    %
model_margin_agrees      3.191            0.7302           4.145            at most 20    %
vco_band_centre          0.5149           0.4532           0.5707           0.25 to 0.75  of fine range
slicer_offset            6 to 12                                            at most 20    mV
cold_lock                35.07            35.07            35.06            at most 150   us
wake_lock                20.54            20.55            20.53            at most 25    us
ppm_jitter_hold          0                0                0                at most 0     returns
ppm_jitter_span          2000.3           2000.3           2000.3           at least 2000 us
ppm_jitter_errors        0                0                0                at most 0     errors
wake_after_drift         20.54            20.53            20.53            at most 25    us
ami_eye_agrees           0.1063           0.06139          0.318            at most 20    %
ami_margin_agrees        0.4771           3.047            0.7737           at most 20    %
jtol_10mhz (stretch)     0.6037           0.6119           0.5915           at least 0.3  UIpp
ssc_cold_lock            36.08            36.08            36.08            at most 150   us
ssc_wake_lock            21.55            21.54            21.55            at most 25    us
ssc_hold                 0                0                0                at most 0     returns
ssc_span                 1000.3           1000.3           1000.3           at least 1000 us
ssc_errors               0                0                0                at most 0     errors
half_prbs_corners        0                0                0                at most 0     errors
half_prbs_bits           127              127              127              at least 127  bits
half_eye_height_slow                      777                               at least 80   mVppd
half_eye_width_slow                       0.9557                            at least 0.55 UI
half_energy              6.663                                              at most 12    pJ/bit
half_model_eye_agrees    1.371            0.674            1.436            at most 20    %
half_model_margin_agrees 0.3696           2.804            2.647            at most 20    %
half_cold_lock           35.13            35.13            35.12            at most 150   us
half_wake_lock           20.6             20.6             20.6             at most 25    us
rate_change_lock         20.56            20.57            20.57            at most 25    us
half_ppm_hold            0                0                0                at most 0     returns
half_ppm_span            2000.3           2000.3           2000.3           at least 2000 us
half_ppm_errors          0                0                0                at most 0     errors
half_ami_eye_agrees      0.24             0.02662          0.2886           at most 20    %
half_ami_margin_agrees   1.353            0.8307           1.85             at most 20    %
half_jtol_5mhz (stretch) 0.633            0.715            0.568            at least 0.3  UIpp
logic_bench              0                                                  at most 0     failures
logic_cases              16                                                 at least 6    cases
logic_reset              0                                                  at most 0     bits
flow_drc                 0                                                  at most 0     violations
flow_antenna             0                                                  at most 0     violations
flow_setup               0.5417                                             at least 0    ns
flow_hold                0.1038                                             at least 0    ns
bbpd_votes               0                0                0                at most 0     votes
bbpd_half_votes          0                0                0                at most 0     votes
vote_setup               424.4            272              523.2            at least 150  ps
vote_setup_half          392.6            232.5            504              at least 150  ps
retime_half_d1_setup     987.4            988              987.5            at least 100  ps
retime_half_d1_hold      999.9            994.5            1002.8           at least 100  ps
retime_half_d3_setup     1250.2           1256.7           1246.4           at least 100  ps
retime_half_d3_hold      737.1            726.6            744              at least 100  ps
vco_start                70.36            82.98            61.72            at most 1000  ns
vco_band_crossings       0.4885 to 0.5844 0.4558 to 0.5711 0.4218 to 0.5869 0.25 to 0.75  of fine range
vote_replay_up           −1.254e−14       −2.171e−14       0                at most 5     %
vote_replay_dn           1.265e−14        0                0                at most 5     %
vote_replay_random       −7.432e−14       2.345e−13        4.495e−14        at most 5     %
======================== ================ ================ ================ ============= =============

.. end table spec
