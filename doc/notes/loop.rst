Charge pump and loop filter: cp and lf
======================================

1. Design
---------

The charge pump steers fixed currents into vctrl or into dummy loads, so every source stays on
and its drain node barely moves between states. It has two sets of sources. The pfd set is one
PMOS and one NMOS source of Ipfd = 100 uA, used in frequency acquisition (fa_sel high). The
bang-bang set is four PMOS and four NMOS unit sources of Ibb = 1 uA, one pair for each bbpd
slice, used in the phase loop (fa_sel low). Two NAND gates per input combine the input with the
mode, and vc_hold low is part of both modes, so with vc_hold high every current goes to the
dummies and a transmission gate ties vctrl to vc_mid.

All currents are copied from the 20 uA of ib_cp. The NMOS units are 1 um by 2 um in weak
inversion with a 0.5 um cascode. An rppd of about 7.5 kOhm between ib_cp and the bottom gates
lifts the cascode gates by 0.15 V, which holds every bottom drain near 0.12 V with no second
bias current. One NMOS leg of 20 units feeds a PMOS diode, and the PMOS units are 2 um by 4 um.
The dummy loads are diode-connected devices that sit near 0.6 V, so the source nodes stay close
to the middle of the vctrl range when steered away.

The headroom at vdd = 1.14 V is set by the ends of the vctrl range (0.35 to 0.85 V). The PMOS
sources have 0.29 V, less the drop of the output switch. The NMOS stacks have 0.35 V, of which
0.12 V is the bottom device and the rest covers the cascode and the switch.

The loop filter is R = 4.95 kOhm of rppd in series with C1 = 24 pF of cap_cmim from vctrl to
vss, and C2 = 1.1 pF of cap_cmim through a transmission gate. When fa_sel is low a transmission
gate (32 um NMOS, 64 um PMOS) shorts R and the C2 gate opens, so the pump integrates on C1 alone.
An inverter inside lf makes the complement of fa_sel.

The loop numbers below use Kvco = 200 MHz/V. The PLL runs at N = 4 on the 125 MHz reference.

==================  =============================================================
Item                Value
==================  =============================================================
PLL                 Ipfd 100 uA, R 4.95 kOhm, C1 24 pF: damping 0.84, 5.4 MHz -3 dB
Full vote on C1     4 x 1 uA x 2 ns / 24 pF = 0.33 mV, 67 kHz (133 ppm)
Proportional step   0.75 % of 500 MHz = 3.75 MHz, 54 times a full vote on C1
+1000 ppm           2.5 mV on C1, seven full votes
==================  =============================================================

R and C1 were moved from the 4 kOhm and 20 pF starting point. With Ipfd held at 100 uA by the
0.3 mW budget, a damping of 0.7 at ff_cold (R and C1 both 10 % low) and a bandwidth under
6 MHz at ss_hot (both 10 % high) leave only a narrow window.

2. Ports
--------

The subcircuit lines are listed below.

.. code-block:: spice

   .subckt cp pup pdn up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel vc_hold vc_mid ib_cp vctrl vdd vss
   .subckt lf vctrl fa_sel vdd vss

The ports have the meanings given in the following table.

=====  ================  ===========================================================
Block  Port              Meaning
=====  ================  ===========================================================
cp     pup, pdn          pfd pulses, high sources or sinks Ipfd when fa_sel is high
cp     up0..3, dn0..3    bbpd votes, high sources or sinks Ibb when fa_sel is low
cp     fa_sel            high selects the pfd inputs, low the votes
cp     vc_hold           high steers every current to the dummies and ties vctrl to vc_mid
cp     vc_mid            hold level from the bias block
cp     ib_cp             20 uA in, diode to vss inside
cp     vctrl             pump output, VCO control voltage
lf     vctrl             filter node
lf     fa_sel            high puts R and C2 in, low shorts R and opens C2
=====  ================  ===========================================================

3. Results
----------

The figures below are from the schematic with wire loads, measured by
``benches/blocks/loop.py`` ``measure()`` at each corner. Its two runs, the filter's
admittance (benches/decks/loop_filter.sp) and the pump transient (loop_pump.sp), are made at
once and take about 27 CPU seconds at tt, nearly all of it the pump run. Splitting the pump run
into one run per held level cut that to 22 CPU seconds but moved cp_ibb_dn_ua by 1.9 % and
cp_mismatch_pct from 3.47 to 3.25 %, because the copies then no longer share their 1 kOhm
input nodes and their kickback, so the single run was kept.

=====================  ========  ========  ========  ===================
Figure                 tt        ss_hot    ff_cold   Target
=====================  ========  ========  ========  ===================
cp_ipfd_up_ua          92.6      90.9      95.3      100
cp_ipfd_dn_ua          95.5      92.4      97.9      100
cp_ibb_up_ua           1.006     0.967     1.065     1
cp_ibb_dn_ua           1.023     0.969     1.060     1
cp_mismatch_pct        3.47      4.25      3.92      under 5
cp_hold_error_mv       0.00001   0.011     0.00001   under 1
cp_leak_ua             0.0019    0.0012    0.0018    under 0.04
lf_r_kohm              5.10      5.69      4.55      5.1
lf_c1_pf               23.2      25.5      20.9      23
lf_c2_pf               1.22      1.33      1.12      1.15
lf_short_ohm           128       225       72        under 5 % of R
lf_c2_switch_ohm       455       813       250       none
pll_damping            0.84      0.97      0.72      0.7 or more
pll_bw_mhz             5.54      5.88      5.31      6 or less
cp_power_mw            0.280     0.254     0.310     0.3 (tt)
=====================  ========  ========  ========  ===================

In a DC run with an ideal 20 uA into ib_cp and vctrl held at 0.35, 0.60 and 0.85 V, the
up/down mismatch of both sets is below 2.1 % at every corner. The larger transient figures are
thought to come from bias nodes that are still settling after the steps of the pfd set, because
the first single-slice window reads 2 % above the other three. This has not been confirmed.
The retention of C2 while it is open has not been simulated yet.

4. Testbench
------------

The bias block supplies ib_cp and vc_mid from a 50 uA bench current. Every logic input is driven
through 1 kOhm by a source with 50 ps edges.

One pump drives an lf as in the lane. It starts with vc_hold high, and cp_hold_error_mv is the
mean of vctrl minus vc_mid over the last 1.5 ns of the hold, with two pfd pulses applied
during it. The pfd currents come from two 2 ns pulses each way, taking the charge
C1 v(nc1) + C2 v(vctrl) before and after, so that the sharing between C2 and C1 does not
matter. These currents are about 5 % below the DC values, because each pulse loses some charge to
the switching of the steering pair. The vote currents are the slope of vctrl on C1 with all four
slices voting, divided by four. lf_r_kohm, lf_c1_pf and lf_c2_pf come from an AC fit of the lf
admittance at vctrl = 0.60 V with fa_sel high, to R + C1 in parallel with Ron + C2. The same
fit with fa_sel low gives the residual series resistance at 0.35, 0.60 and 0.85 V (lf_short_ohm,
the worst of the three).

Three more pumps have vctrl held by a source at 0.35, 0.60 and 0.85 V and vc_hold low. They
give cp_mismatch_pct as the worst of the up/down pairs for the pfd set, all four slices, and
each slice alone, at all three levels. cp_leak_ua is the largest current into vctrl with every
input low, in both modes.

pll_damping uses the second-order formula with the mean pfd current, R and C1. pll_bw_mhz is the
closed-loop -3 dB frequency of the third-order loop, C2 included. cp_power_mw is the supply
current of the lane pump times vdd, the larger of the two modes, and leaves out ib_cp.

5. Design notes
---------------

The first NMOS sources were single 2 um devices. Their current rose 12 to 18 % from vctrl =
0.35 V to 0.85 V, because weak-inversion NMOS in this PDK has a low output resistance at that
length. The PMOS sources changed by less than 2 % at 4 um. A cascode was added to every NMOS
source.

A self-biased cascode, with the cascode gates on the bottom gate, left the bottom drains at
only 56 mV even with a short, wide cascode, and the mismatch stayed near 8 %. The rppd between
ib_cp and the bottom gates raised the bottom drains to about 0.15 V, and the DC mismatch over
0.35 to 0.85 V fell below 2.1 % at every corner.

The first output switches of the pfd set (4 um PMOS, 2 um NMOS) dropped about 0.17 V at
100 uA, which ate the NMOS headroom at vctrl = 0.35 V. They were widened four times.

The first transmission gate across R (4 um and 8 um) had 330 Ohm at 0.35 V and 800 Ohm at
0.60 V at ss_hot, where both halves are weak at vdd = 1.14 V. It was widened to 32 and 64 um,
which gives 225 Ohm at ss_hot (4 % of R).

With the first filter (R = 5 kOhm, C1 = 22 pF) the damping at ff_cold was 0.68. C1 went to
23 pF and R to 5.1 kOhm. At the crossing of fast MOS with wcs passives that filter gave 6.04 MHz
of PLL bandwidth, over the 6 MHz aim, so R went to 4.95 kOhm and C1 to 24 pF
(doc/notes/crossings.rst). The results table above is that of the 5.1 kOhm, 23 pF filter.

The first pfd current test held pup high with lf attached. The I R step of 0.5 V drove vctrl to
the rail, so the test now uses 2 ns pulses.
