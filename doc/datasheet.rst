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
current onto C1.

Every figure in this datasheet comes from the schematic (ngspice transient or AC on the kit's
models, with estimated wire loads and the junction areas that the kit's models compute from the
device sizes). No block is drawn yet, and no model
figure exists yet.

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

4. Lane
=======

The lane figures below come from the transient of the whole transistor lane at each corner, made
by ``signoff run signoff/okapi.toml`` on commit 9346820. Each run checks 127 bits of PRBS7 after 32
settling bits, so it proves no error rate below that count. The eye is measured at the slicer
input over the checked bits, and the sampling instant is the clock crossing at the slicer pin plus
the slicer's aperture delay.

=================================== ========= ========= ========= ==============================
Figure                              tt        ss_hot    ff_cold   Limit
=================================== ========= ========= ========= ==============================
bit errors in 127 bits              0         0         0         0
eye height (mVppd)                  692       735       659       80 at ss_hot, VCO extracted
eye width (UI)                      0.902     0.900     0.905     0.55 at ss_hot, VCO extracted
sampling margin (UI)                0.355     0.344     0.350
phase error at bit 32 (UI)          0.096     0.106     0.102
dither (UIpp)                       0.103     0.100     0.134
frequency error at bit 32 (ppm)     623       1015      3199
energy (pJ/bit)                     3.16      2.75      3.63      12 at tt
start band                          6         10        3
start vctrl (V)                     0.611     0.548     0.601
=================================== ========= ========= ========= ==============================

The frequency error is the mean of four ph0 periods around bit 32, which includes the bang-bang
modulation of up to 0.78 %. The eye rows are met on the schematic. The specification holds them on
the lane with the VCO extracted, which is not drawn yet.

5. Blocks
=========

The block figures below come from the blocks bench of the same run. Each block is loaded by its
next stage, and its clocks and data come through a source impedance with real edges. Targets are
design goals, not limits of the specification.

============================= ========= ========= ========= ========================
Figure                        tt        ss_hot    ff_cold   Target
============================= ========= ========= ========= ========================
termination (Ω per side)      50.0      54.4      45.9      50 ±10 %
pad capacitance (fF)          201       218       184       200
CTLE peak (GHz)               0.92      0.78      1.09      1.0 ±20 %
CTLE peaking (dB)             4.9       4.8       4.9       4 to 6
CTLE DC gain (dB)             0.97      1.03      1.13
CTLE 1 dB compression (mVppd) 1170      1133      1146      1140
CTLE output common mode (V)   0.86      0.79      0.92      0.75 to 0.95
CTLE power (mW)               2.96      2.58      3.42      3.0
vcm (V)                       0.80      0.76      0.84      0.75 to 0.85
vc_mid (V)                    0.60      0.57      0.63      0.60
slicer aperture (ps)          32        37        28
slicer clk-to-q, 20 mV (ps)   166       240       124       250
slicer power (µW)             116       105       130       200
VCO band                      6         10        3
VCO band position             0.54      0.42      0.51      0.25 to 0.75 (limit)
VCO fine range (± %)          13.4      10.9      15.5      10
Kvco at 0.6 V (MHz/V)         269       225       311       200
Kvco ratio over 11 points     1.11      1.20      1.08      2
largest band step (%)         5.2       4.7       5.6       6.5
full-vote step (%)            0.71      0.61      0.78      0.75
phase skew (ps)               0.15      0.17      0.11
clkbuf delay (ps)             273       360       210
clkbuf edge, 20 to 80 % (ps)  54        76        38        40 to 60
VCO power (mW)                0.84      0.69      1.00      2.5
clkbuf power (mW)             0.63      0.57      0.70      2.5
VCO start from idle (ns)      28        30        26        1000
wrong bbpd votes              0         0         0         0
bbpd vote latency, mean (UI)  6.6       7.0       6.3       5
retime power (mW)             0.28      0.25      0.29      0.4
bbpd power (mW)               0.14      0.14      0.11      0.8
demux power (mW)              0.05      0.05      0.05      0.3
div4 power (mW)               0.16      0.14      0.17      0.3
pfd reset pulse (ps)          423       596       305
pfd power (mW)                0.030     0.027     0.033     0.1
loop filter R (kΩ)            5.10      5.69      4.55
loop filter C1 (pF)           23.2      25.5      20.9      about 20
loop filter C2 (pF)           1.22      1.33      1.12
pump Ipfd up/down (µA)        93/96     91/92     95/98
pump Ibb per slice (µA)       1.01      0.97      1.07
pump up/down mismatch (%)     3.5       4.3       3.9
PLL bandwidth (MHz)           5.5       5.9       5.3       at most 6
PLL damping                   0.84      0.97      0.72      at least 0.7
pump power (mW)               0.28      0.25      0.31      0.3
============================= ========= ========= ========= ========================

The CTLE peak leaves its ±20 % window at ss_hot, where rppd and cap_cmim both rise by 10 %, and the
1 dB compression input is 0.6 % short at ss_hot, so the link model must carry the CTLE's measured
transfer curve. Kvco sits above its 200 MHz/V goal to keep ±10 % of fine range at ss_hot. The
vote latency is longer than the 5 UI that the jitter budget assumed.

6. Open items
=============

signoff/pending lists every row of the specification that is not met or not built yet, with its
reason. The bit-by-bit model, the IBIS-AMI model, the logic beyond the lock detector, its
OpenROAD flow and the VCO layout are not built.
