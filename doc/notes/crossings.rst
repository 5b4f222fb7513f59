Block benches at the crossings of the ranges
============================================

1. Corners
----------

The locked corners pair slow MOS with 105 C and fast MOS with -40 C. The specified ranges
(1.14 to 1.26 V, -40 to 105 C, passives from bcs to wcs) also allow the pairings that the locked
set leaves out, and a circuit whose drift with temperature cancels its process shift at the
locked corners can fail there. The shortest bench of the frontend, slicer, digital and loop
blocks was therefore run once, outside CI, at the crossings in the following table. The VCO is
not covered here, because its crossings are run with its own band plan (vco.rst), and those of
the drawn VCO's extraction in vco_layout.rst.

===========  ===  =====  =====  ======================  ====  ==========================================
Name         MOS  vdd    temp   res, cap, hbt           wire  Crossing
===========  ===  =====  =====  ======================  ====  ==========================================
ss_cold      ss   1.14   -40    wcs                     1.1   slow and cold
ff_hot_low   ff   1.14   105    bcs                     0.9   fast and hot at the low supply
ss_hot_bcs   ss   1.14   105    bcs                     0.9   slow MOS with fast passives
ff_cold_wcs  ff   1.26   -40    wcs                     1.1   fast MOS with slow passives
tt_cold      tt   1.20   -40    typ                     1.0   tt at the other temperatures
tt_hot       tt   1.20   105    typ                     1.0
ff_hot       ff   1.26   105    bcs                     0.9   ff_cold's process and supply at 105 C
===========  ===  =====  =====  ======================  ====  ==========================================

ss_hot's process and supply at -40 C is ss_cold. The wire factor follows the passives.

2. Runs
-------

Each crossing is a [[corner]] of the scratch configuration tests/cases/crossings.toml. It
includes the locked limits, repeats the cells and benches of signoff/okapi.toml, and adds a
command bench for each block bench (``python3 -m benches.blocks.NAME``, which prints its figures
when signoff hands it a corner). A run is one bench at one corner, for example:

.. code-block:: sh

   signoff sim tests/cases/crossings.toml loop --corner ss_cold \
       --out build/crossings/lf2/ss_cold_loop

A run is named below by its folder under build/crossings: base/CORNER_BENCH (frontend and
slicer), final/CORNER_BENCH (digital, and loop before the filter change of Section 4.3) and
lf2/CORNER_BENCH (loop with the final filter). The locked corners were run the same way for the
digital and loop benches, whose code or circuit changed. Every figure is from the schematic
with wire loads (transistors), at the header that signoff writes for the corner. These are hand
runs, and none of them is part of CI.

3. Results
----------

3.1 Frontend
~~~~~~~~~~~~

The frontend figures at the crossings (runs base/CORNER_frontend) are listed below.

===============  =======  ==========  ==========  ===========  =======  =======  =======
Figure           ss_cold  ff_hot_low  ss_hot_bcs  ff_cold_wcs  tt_cold  tt_hot   ff_hot
===============  =======  ==========  ==========  ===========  =======  =======  =======
term_ohm_p       54.3     45.8        45.8        54.3         50.1     50.1     45.8
pad_cap_ff       213      189         189         212          198      203      188
ctle_peak_ghz    0.801    1.04        0.995       0.861        0.926    0.906    1.06
ctle_peaking_db  5.05     4.50        4.19        5.58         5.04     4.79     4.65
ctle_dc_gain_db  1.68     0.306       0.365       1.71         1.25     0.580    0.399
ctle_p1db_mvppd  944      1117        1036        1139         1103     1207     1179
ctle_vocm_v      0.839    0.795       0.853       0.852        0.877    0.837    0.890
ctle_power_mw    2.28     3.11        2.59        3.41         2.82     3.12     3.68
vcm_v            0.757    0.757       0.756       0.838        0.797    0.797    0.837
vc_mid_v         0.568    0.568       0.568       0.629        0.598    0.598    0.628
ib_cp_ua         19.1     20.4        19.2        21.2         20.2     20.1     21.0
ib_off_ua        5.1e-07  1.7e-03     2.3e-04     8.6e-06      2.1e-06  5.4e-04  1.7e-03
===============  =======  ==========  ==========  ===========  =======  =======  =======

3.2 Slicer
~~~~~~~~~~

The slicer figures at the crossings (runs base/CORNER_slicer) are listed below.

===================  =======  ==========  ==========  ===========  =======  =======  =======
Figure               ss_cold  ff_hot_low  ss_hot_bcs  ff_cold_wcs  tt_cold  tt_hot   ff_hot
===================  =======  ==========  ==========  ===========  =======  =======  =======
slicer_aperture_ps   41.6     28.6        37.4        27.9         34.2     31.8     26.1
slicer_tcq_20mv_ps   266      150         236         126          170      165      125
slicer_tcq_200mv_ps  192      115         174         100          134      129      99.1
slicer_power_uw      97.7     118         104         131          112      122      143
slicer_resolves_5mv  1        1           1           1            1        1        1
===================  =======  ==========  ==========  ===========  =======  =======  =======

3.3 Digital
~~~~~~~~~~~

The digital figures (runs final/CORNER_digital) are listed below, with the locked corners first.
pfd_powerup_reset_ps and pfd_start_slip_cycles come from the start-up run of Section 4.2.

=====================  =====  ======  =======  =======  ==========  ==========  ===========  =======  ======  ======
Figure                 tt     ss_hot  ff_cold  ss_cold  ff_hot_low  ss_hot_bcs  ff_cold_wcs  tt_cold  tt_hot  ff_hot
=====================  =====  ======  =======  =======  ==========  ==========  ===========  =======  ======  ======
bbpd_wrong_votes       0      0       0        0        0           0           0            0        0       0
bbpd_latency_ui        6.57   7.04    6.26     6.99     6.46        6.98        6.29         6.55     6.60    6.31
bbpd_latency_max_ui    8.00   8.44    7.72     8.40     7.90        8.38        7.74         7.98     8.03    7.77
retime_latency_ui      6.09   6.35    5.92     6.32     6.03        6.32        5.94         6.08     6.11    5.96
div4_rx_clk_delay_ps   327    473     232      460      295         461         238          321      336     248
demux_clk_to_out_ps    341    499     239      485      302         473         251          335      350     255
pfd_reset_ps           423    596     305      557      398         587         310          407      444     342
refbuf_delay_ps        103    140     79.9     135      93.9        133         82.9         102      105     82.7
pfd_powerup_reset_ps   1125   1545    783      1585     1255        1535        783          978      0       753
pfd_start_slip_cycles  0.006  0.022   -0.003   0.025    0.008       0.022       -0.004       1.008    -0.009  -0.004
=====================  =====  ======  =======  =======  ==========  ==========  ===========  =======  ======  ======

3.4 Loop
~~~~~~~~

The loop figures with the final filter (runs lf2/CORNER_loop) are listed below, with the locked
corners first.

================  =======  =======  =======  =======  ==========  ==========  ===========  =======  =======  =======
Figure            tt       ss_hot   ff_cold  ss_cold  ff_hot_low  ss_hot_bcs  ff_cold_wcs  tt_cold  tt_hot   ff_hot
================  =======  =======  =======  =======  ==========  ==========  ===========  =======  =======  =======
lf_r_kohm         4.95     5.52     4.41     5.39     4.52        4.52        5.39         4.90     5.02     4.52
lf_c1_pf          24.3     26.7     21.9     26.7     21.9        21.9        26.7         24.3     24.3     21.9
lf_c2_pf          1.23     1.34     1.12     1.33     1.12        1.11        1.34         1.23     1.23     1.12
lf_c2_switch_ohm  523      937      287      3851     300         934         288          753      387      212
lf_short_ohm      129      227      72.2     820      75.4        225         72.4         183      96.5     53.4
cp_ipfd_up_ua     92.8     91.2     95.4     84.6     96.4        92.8        94.9         92.0     94.9     97.4
cp_ipfd_dn_ua     95.7     92.8     98.0     86.4     96.7        94.2        97.7         95.2     95.9     96.9
cp_ibb_up_ua      1.01     0.967    1.07     0.969    1.04        0.973       1.06         1.00     1.02     1.08
cp_ibb_dn_ua      1.02     0.969    1.06     0.927    1.05        0.974       1.06         1.02     1.03     1.07
cp_mismatch_pct   3.47     4.25     3.92     3.41     4.43        4.12        4.01         3.77     4.32     5.68
cp_leak_ua        1.9e-03  1.2e-03  1.8e-03  7.0e-04  6.8e-04     1.3e-03     1.8e-03      2.2e-03  1.7e-03  1.0e-03
pll_damping       0.837    0.968    0.718    0.910    0.735       0.723       0.966        0.826    0.855    0.737
pll_bw_mhz        5.37     5.71     5.16     5.22     5.23        5.09        5.84         5.30     5.50     5.26
cp_power_mw       0.280    0.254    0.310    0.249    0.274       0.255       0.310        0.279    0.283    0.314
================  =======  =======  =======  =======  ==========  ==========  ===========  =======  =======  =======

lf_c2_pf now includes the shunt capacitance at vctrl (Section 4.1), so it can differ by about 0.01 pF
from the earlier fit at the locked corners.

4. Failures, causes and fixes
-----------------------------

4.1 Loop filter fit at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed loop bench raised "admittance does not fit the filter model" at ss_cold (hand run
of loop.py at that corner) and printed no figure. At vctrl = 0.60 V, 1.14 V and -40 C both
halves of each lf transmission gate are near threshold. The C2 switch has 3.85 kOhm and the R
short 820 Ohm. With 3.85 kOhm in series with C2, the wire and junction capacitance at vctrl is the
only capacitance left at the top of the sweep, and the fit's models had no term for it, so both
fits stayed above their 2 % residual. Both now carry a shunt capacitance Cp at vctrl.
fit_filter returns C2 with Cp added, the ripple capacitance that the loop sees, and starts from
C2 up to five times the capacitance at the top of the sweep. tests/test_loop.py holds the known
answers that the old fits failed (test_fit_filter_with_a_slow_c2_switch_and_shunt_capacitance and
test_fit_series_beside_shunt_capacitance). The loop figures now print at every crossing.

4.2 pfd start-up at tt_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed digital bench raised "pfd does not give one up and one dn pulse per cycle" at
tt_cold (hand run of digital.py at that corner). Both pfd outputs leave the operating point high,
and the reset clears them at 0.98 ns. The fb edge at 1.0 ns fell inside that reset and was lost,
while the ref edge at 1.1 ns was taken, so the pfd ran one cycle ahead. The pfd bench now starts
its clocks at 4 ns, and it fails when either output is still high in the 0.9 ns before the
first edge.

A second run (digital_pfd_start) repeats the old pattern from 1 ns. It prints the time at which
both outputs are first low (pfd_powerup_reset_ps) and the slip, which is the up time less the dn
time less the phase error that the inputs really had, in reference periods. It fails when the
slip reaches 1.5 periods or the last cycle is not a pair of short pulses. At tt_cold the slip is
1.008, so the dropped edge costs one cycle. At tt, ss_hot, ss_cold, ff_hot_low and ss_hot_bcs the
reset ends after the ref edge reaches the pfd, both edges fall inside it, and the slip stays
below 0.03. ff_cold, ff_cold_wcs and ff_hot clear before the first edge, and at tt_hot the
outputs leave the operating point low.

4.3 PLL bandwidth at ff_cold_wcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With R = 5.1 kOhm and C1 = 23 pF the bandwidth at ff_cold_wcs was 6.04 MHz against the 6 MHz
limit (run final/ff_cold_wcs_loop). Fast MOS gives the largest pump current (96 uA) and wcs
passives the largest R and C1, a pairing that the locked corners never form. The filter was
recentred between the damping floor and the bandwidth limit, with R now 4.95 kOhm (rppd length
39.2 to 38 um) and C1 24 pF (cap_cmim 124 to 127 um). The worst bandwidth is 5.84 MHz
(ff_cold_wcs) and the worst damping 0.718 (ff_cold), where it was 0.723.

4.4 Targets still missed
~~~~~~~~~~~~~~~~~~~~~~~~

lf_short_ohm is 820 Ohm at ss_cold, 15 % of R against under 5 %, at the vctrl of the band search
(vc_mid is 0.568 V there). A hand sweep of the gate alone puts its worst point at 0.58 V with
1.06 kOhm. In the phase loop this adds 3.3 mV on vctrl for a full vote (4 uA), about 0.13 % of
500 MHz beside the 0.75 % proportional step. One attempt widened the short five times (160 and
320 um). It gave 186 Ohm at ss_cold, but its junction capacitance at vctrl raised the ss_hot
bandwidth to 6.03 MHz. With C2 trimmed to 0.87 pF the bandwidth came back to 5.95 MHz, but the
step of vctrl when fa_sel falls grew from -6.4 to -14.8 mV at ss_cold (hand run of lf alone, all
nodes starting at 0.60 V), so the attempt was not kept. With the kept gates that step is
-4.0 mV at tt and -1.6 mV at ff_cold (the same hand run, before the change of Section 4.3), and no
bench measures it yet.

cp_mismatch_pct is 5.68 % at ff_hot against under 5 %. The worst pair is the pfd set at
vctrl = 0.35 V, 109.7 uA up and 103.6 uA dn, where a DC sweep of the same pump gives 108.9 and
106.3 uA (2.4 %). When the sink is steered from its dummy (0.63 V) to vctrl, cd_fa falls 0.29 V,
and the coupling through the 100-unit sink pulls nbot down 6.3 mV and ib_cp down 52 mV (hand
run of the pump bench with these nodes written). They recover with time constants of 5 to 9 ns,
so the dn current is still 2.5 % low in its window. A dummy level that follows vctrl would
remove the step and was not made.

ctle_p1db_mvppd is 944 mVppd at ss_cold, 1.24 times the 760 mVppd pad swing against the 1.5
times of R6. The ctle is not changed here. R6 also allows the model to apply the measured DC
transfer curve instead, which was not checked at this crossing. ctle_peak_ghz is 0.80 GHz there,
21 % below its 1.01 GHz at tt.

5. Not run
----------

The VCO bench and everything that needs it were not run at the crossings here: the blocks
bench's model part, the lane, and the start state. The offsets bench was not run, because its
mismatch samples are drawn at the typical corner only. The phase-loop and step-response benches
were not run either, because they feed the model at the locked corners.

6. CPU time
-----------

The CPU time of each bench per corner, from its own cpu_NAME_s line, is given below.

========  ==================  ========================
Bench     CPU s per corner    Total of the 7 crossings
========  ==================  ========================
frontend  3.5 to 6.9          36
slicer    30 to 43            257
digital   92 to 147           763
loop      18 to 25            141
========  ==================  ========================
