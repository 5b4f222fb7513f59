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
through idle and checks PRBS7 on the received word.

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
by ``signoff run signoff/okapi.toml`` within ``.ci/run`` in a clean clone of commit accc6fc, with
the VCO extracted. The lane starts from the band, C1 voltage and sampling phase that the logic
found on the model (Section 5). Each run checks 127 bits of PRBS7 after 32 settling bits, with ngspice's
devices silent, so it proves no error rate below that count. The eye is measured at the slicer
input over the checked bits, and the sampling instant is the clock crossing at the slicer pin plus
the slicer's aperture delay. The model rows run the bit-by-bit model on the same 200 bits from the
same start, with its noise and jitter off.

=================================== ========= ========= ========= ==============================
Figure                              tt        ss_hot    ff_cold   Limit
=================================== ========= ========= ========= ==============================
bit errors in 127 bits              0         0         0         0
eye height (mVppd)                  699       735       657       80 at ss_hot, VCO extracted
eye width (UI)                      0.901     0.899     0.905     0.55 at ss_hot, VCO extracted
sampling margin (UI)                0.329     0.347     0.300
phase error at bit 32 (UI)          +0.049    −0.075    +0.110
dither (UIpp)                       0.161     0.177     0.195
mean frequency, bits 0 to 31 (ppm)  −3956     −2238     −6171
energy (pJ/bit)                     3.25      2.85      3.72      12 at tt
model eye height (mVppd)            713       771       660
model sampling margin (UI)          0.350     0.345     0.357
model eye error (%)                 2.0       4.9       0.4       20
model margin error (%)              6.4       0.6       18.8      20
start band                          7         13        3
start vctrl (V)                     0.574     0.596     0.618
start phase from the model (UI)     −0.053    −0.077    −0.070
=================================== ========= ========= ========= ==============================

The eye rows are met on the lane with the VCO extracted, as the specification holds them. The
lane still runs 2200 to 6200 ppm slow over its first 32 bits, while the model runs within
±1100 ppm (doc/notes/lane.rst).

5. Training
===========

The logic (rtl/, top okapi_logic) trains the CDR around the bit-by-bit model in a cocotb bench
on Icarus. The figures below come from the blocks bench of the same run, which builds the model's
parameters from that corner's block benches and runs four cases of the logic bench on them. Every
figure is from the model with the logic. Cold lock is the worst of five data starts (0.3 to
0.5 UI either side of the PLL's phase), and no checker error may follow for 10 µs. Wake is the
worst of eight idle exits over one lock window. Drift wake searches at one temperature extreme and
wakes at the other, the worse direction. The +1000 ppm case runs 2 ms after lock with 0.2 UIpp of
sinusoidal jitter at 1 MHz and no random jitter or noise, so its zero is an estimate for the
4 million bits simulated and no more.

=================================== ========= ========= ========= ==========
Figure (model with the logic)       tt        ss_hot    ff_cold   Limit
=================================== ========= ========= ========= ==========
cold lock (µs)                      35.08     35.08     35.08     150
wake (µs)                           20.55     20.52     20.55     25
wake after a temperature drift (µs) 20.55     20.52     20.55     25
returns to acquisition, +1000 ppm   0         0         0         0
time after lock, +1000 ppm (µs)     2000.3    2000.3    2000.3    2000
checker errors, +1000 ppm           0         0         0         0
=================================== ========= ========= ========= ==========

The logic bench (benches/logic.py) runs eight cases once, on parameters generated at tt
(tests/cases/nominal_params.json), and gave 0 failures in 8 cases and no unknown output bit after
reset in the same run. The cases are cold lock, wake over eight reference phases, drift wake, the
+1000 ppm case, a band target 0.2 % from a band, corrupted data at wake, a calibration that cannot
succeed (cal_fail within 2048 reference cycles) and the Icarus reset test with rx_clk stopped.
With the vote gain at zero, cold lock, wake and the +1000 ppm checker count fail
(tests/test_logic_runner.py). doc/training_tt.png shows a cold lock on the model and
doc/margin_tt.png the model's margin scan at tt.

The jitter tolerance is measured on the model alone (model/jtol.py), with the CDR in its state at
ready: band held, phase loop closed and C1 at 500 MHz. The data carries sinusoidal jitter, and the
tolerance is the largest amplitude with no PRBS7 error in 262,144 bits after 32,768 settling bits.
It assumes 5 ps rms of white random jitter on every sampling instant (fixed seed) and no voltage
noise, so it is an estimate for that bit count. The blocks bench prints it at 10 MHz. It was not
part of the run above, and the figures below come from a hand run of blocks at tt and from the
same search on the saved model parameters of that run at ss_hot and ff_cold.

=================================== ========= ========= ========= ==========
Figure (model)                      tt        ss_hot    ff_cold   Limit
=================================== ========= ========= ========= ==========
jitter tolerance at 10 MHz (UIpp)   0.503     0.596     0.510     0.3, stretch
=================================== ========= ========= ========= ==========

doc/jtol_tt.png and doc/jtol_tt.csv give the curve at tt from 100 kHz to 50 MHz (``make jtol``).
It falls from at least 51.2 UIpp (the search's upper bound) at 200 kHz to 0.61 UIpp at 5 MHz
and stays between 0.50 and 0.59 UIpp up to 50 MHz. doc/notes/jtol.rst describes the measurement and its limits.

6. Logic
========

The registers of okapi_logic are listed below. They are 16 bits wide on a simple bus on ref_clk
(reg_write, reg_addr[3:0], reg_wdata, reg_rdata).

===== ============ ====== ==================================================================
Addr  Name         Access Fields
===== ============ ====== ==================================================================
0     CTRL         rw     [0] enable, [1] idle, [2] force_band, [7:4] forced band,
                          [8] clear_errors (write 1)
1     STATUS       ro     [3:0] state, [4] ready, [5] cal_fail, [6] locked, [7] checker
                          synced, [11:8] band
2     COUNT_DIFF   ro     rx_clk count of the last lock window minus 2048, signed
3     ERRORS       ro     checker bit errors since the last fresh sync, saturating
4     FA_RETURNS   ro     returns from lock to acquisition since enable or wake, saturating
5     SEARCH_COUNT ro     rx_clk count of the last search step
===== ============ ====== ==================================================================

The state codes are 0 OFF, 1 START, 2 SEARCH, 3 PLL, 4 LOCK, 5 TRACK, 6 READY, 7 IDLE and
8 FAIL. The sequence and the crossings are described in doc/notes/rtl.rst. Yosys (read_slang,
generic cells) synthesises okapi_logic to 1869 cells with 395 flops and no latch. The logic has
not been through the kit's OpenROAD flow yet.

7. Blocks
=========

The block figures below come from the blocks bench of the same run. Each block is loaded by its
next stage, and its clocks and data come through a source impedance with real edges. Targets are
design goals, not limits of the specification.

================================= ========= ========= ========= ========================
Figure                            tt        ss_hot    ff_cold   Target
================================= ========= ========= ========= ========================
termination (Ω per side)          50.0      54.4      45.9      50 ±10 %
pad capacitance (fF)              201       218       184       200
CTLE peak (GHz)                   0.92      0.78      1.09      1.0 ±20 %
CTLE peaking (dB)                 4.9       4.8       4.9       4 to 6
CTLE 1 dB compression (mVppd)     1170      1133      1146      1140
CTLE power (mW)                   2.96      2.58      3.42      3.0
vcm (V)                           0.80      0.76      0.84      0.75 to 0.85
vc_mid (V)                        0.60      0.57      0.63      0.60
slicer aperture (ps)              32        37        28
slicer clk-to-q, 20 mV (ps)       166       240       124       250
VCO band                          7         13        3
VCO band position                 0.45      0.53      0.53      0.25 to 0.75 (limit)
VCO fine range (± %)              12.8      8.1       15.4      10
Kvco at 0.6 V (MHz/V)             263       162       308       200
Kvco ratio over 11 points         1.08      1.32      1.05      2
largest band step (%)             4.7       3.0       3.3       6.5
full up vote, static (%)          +0.73     +0.46     +0.84     +0.75
full dn vote, static (%)          -0.73     -0.47     -0.84     −0.75
drift −40 to 105 °C (%)           0.44      4.49      0.84      5
VCO start from idle (ns)          71        83        62        1000
VCO power (mW)                    1.00      0.88      1.15      2.5
clkbuf delay (ps)                 277       365       213
clkbuf edge, 20 to 80 % (ps)      54        76        38        40 to 60
phase skew (ps)                   8.3       4.8       11.1
full up vote, phase loop (%)      +0.69     +0.28     +0.86
full dn vote, phase loop (%)      -0.88     -0.42     -0.89
up settle in span (%)             15        27        10
dn settle in span (%)             -5        23        -11
random-vote offset (ppm)          -827      -1037     -570
edge sample to ring (UI)          18.1      25.2      15.1      5
wrong bbpd votes                  0         0         0         0
bbpd vote latency, mean (UI)      6.6       7.0       6.3       5
pfd reset pulse (ps)              423       596       305
pfd start slip (cycles)           0.01      0.02      -0.00     under 1.5
loop filter R (kΩ)                4.95      5.52      4.41
loop filter C1 (pF)               24.3      26.7      21.9      about 20
pump Ipfd up (µA)                 93        91        95        100
pump Ibb per slice (µA)           1.01      0.97      1.07      1
pump up/down mismatch (%)         3.5       4.3       3.9       5
PLL bandwidth (MHz)               5.37      5.71      5.16      at most 6
PLL damping                       0.84      0.97      0.72      at least 0.7
================================= ========= ========= ========= ========================

The VCO rows come from the drawn VCO's extraction. The phase-loop rows come from one transistor
run of vco, clkbuf, eight slicers, retime and bbpd together (benches/blocks/phase_loop.py),
which the model takes its vote steps, latency and random-vote offset from. The ring follows a
change of its control current only over several periods, so the steps are those of eight
periods of one-sign votes, with up to 27 % of the step still to come at ss_hot (the settle
rows), and the latency from an edge sample to the ring's change is 15 to 25 UI against the 5 UI
that the jitter budget assumed. Under random votes the ring runs 570 to 1040 ppm slow, so the
lane's C1 voltage is set for 500 MHz under random votes. At ss_hot the phase-loop run was
repeated once with its step segments moved by 0.097 UI, where the random votes and the gap had
left the ring (doc/notes/phase_loop.rst). The CTLE peak leaves its ±20 % window at ss_hot. With
the drawn VCO, Kvco (162 MHz/V) and the fine range (±8.1 %) fall below their goals at ss_hot,
and the phase skew grows to 5 to 11 ps.

The VCO holds its band over temperature. With the band and vctrl fixed, its frequency moves by
4.5 % or less from −40 to 105 °C at every locked corner's process and supply, and every crossing
of process, supply and temperature has a band with 500 MHz between 0.37 and 0.62 of its fine
range (row vco_band_crossings, doc/notes/vco.rst and doc/notes/vco_layout.rst). The other blocks'
crossings are in doc/notes/crossings.rst.

8. VCO layout
=============

layout/vco.py draws the VCO with its band DAC from the kit's PCells (doc/vco_layout.png). The
ring, the band-DAC mirrors and the vote legs stand in pairs of pmos and nmos rows with a
channel beside each row, and every net of several pairs runs on a Metal4 trunk at the right.
One ring stage is drawn once and stepped eight times, and the eight phase tracks are equally
long. doc/notes/vco_layout.rst describes the floorplan and the failures met while drawing. The
figures below come from ``signoff run signoff/okapi_vco.toml`` in the run of Section 4 and from
its extraction (C only), with layout/wiring.py for the capacitance of single nets.

===================================== ==================== ==============================
Figure                                Value                Limit
===================================== ==================== ==============================
size (µm)                             219.9 x 192.1
area (µm²)                            42244
DRC errors, kit deck                  0                    0
LVS                                   match                match
wiring capacitance, all nets (fF)     2323
phases o0..o7 (fF each)               24.1 to 25.3
vote inputs up0..dn3 (fF each)        7.9 to 9.4
ctl, pb, nb (fF)                      212, 189, 179
band position, tt                     0.46                 0.25 to 0.75
band position, ss_hot                 0.53                 0.25 to 0.75
band position, ff_cold                0.53                 0.25 to 0.75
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
Figure                              schematic, 50ba9b2    extracted VCO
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

9. CPU time
===========

The CPU time of each bench per corner, from the same run, is listed below against its budget.

================================= ========= ========= ========= =========
Bench                             tt        ss_hot    ff_cold   Budget
================================= ========= ========= ========= =========
blocks                            1762      2104      1889      480
lane, start state and transient   2533      2684      2610      900
blocks: VCO characterisation      698       653       719
blocks: phase-loop run            487       831       556
blocks: model cases with logic    118       136       126
lane: transient                   856       762       895
vco_band, one crossing            65 to 116
================================= ========= ========= ========= =========

The logic bench took 137 CPU s once (budget 300), and each offsets sample about 47 s (budget 60).
The figures are CPU seconds of the bench's process and its ngspice and Icarus runs. The blocks and
lane benches are over their budgets, further than before the VCO was drawn: its extraction
doubles the cost of every run that holds the VCO, and the phase-loop run at ss_hot needs a third
run (Section 7). The attempts to bring them down are recorded in doc/notes/lane.rst. The
jitter-tolerance search, added to blocks after that run, took 20.2 CPU s in its hand run at tt.

10. Open items
==============

signoff/pending lists every row of the specification that is not met or not built yet, with its
reason. The IBIS-AMI model and the logic's OpenROAD flow are not built. The jitter-tolerance row
stays listed until a sign-off run prints it at every corner.
