Front end: rx_pad, term, ctle and bias
======================================

1. Design
---------

Each pad has the PDK's two 2 kV ESD diodes (diodevdd_2kv to vdd, diodevss_2kv to vss) and an
explicit pad metal capacitance, because the PDK's bondpad model is empty. The diodes measure
26 fF each at 2/3 vdd and 1 GHz (tt), so the pad metal estimate is 142 fF and the pad comes to
200 fF. A 4.4 Ohm rppd, 40 um wide, is placed between the diodes and the core net. It limits the
peak current of a CDM discharge into the termination and the ctle gates.

The termination has two 45.6 Ohm rppd legs from inp and inn to the centre tap, which is the vcm
port. With the pad resistor in series each pad sees 50 Ohm. A 4 pF cap_cmim on the centre tap
gives about 40 Ohm of common-mode impedance at 1 GHz, since the vcm divider itself is about
7 kOhm.

The ctle is one NMOS pair (120 um, minimum length) with 277 Ohm rppd loads, a 277 Ohm rppd and a
2.4 pF cap_cmim between the sources, and two tails of 68 times ib_ctle. The input common mode is
vcm, which leaves only about 0.2 V under the sources at ss_hot. The pair therefore runs at a
gm/ID of about 12, and the source degeneration, not the pair, sets the gain. The zero is near
240 MHz. An explicit 0.18 pF cap_cmim on each output places the output pole so that the peak
falls at 1 GHz with the eight slicers attached.

The bias block mirrors the 50 uA bench current into one 20 uA PMOS reference and three 20 uA PMOS
outputs. vcm is 2/3 vdd from three unit rppd of 10.3 kOhm, and vc_mid is vdd/2 from four. Both
are decoupled with cap_cmim and follow the supply. When en is low the NMOS mirror gate is
pulled to vss, the PMOS gate to vdd, and the dividers are opened at the top, so every output
is at zero.

2. Ports
--------

The subcircuit lines are listed below. Every one ends with vdd and vss.

.. code-block:: spice

   .subckt rx_pad pad core vdd vss
   .subckt term inp inn vcm vss
   .subckt ctle inp inn outp outn ib_ctle vdd vss
   .subckt bias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd vss

The ports have the meanings given in the following table.

=======  ==============  ====================================================
Block    Port            Meaning
=======  ==============  ====================================================
rx_pad   pad             bond pad (rxp or rxn)
rx_pad   core            core net to term and ctle
term     inp, inn        core nets of the two pads
term     vcm             centre tap, driven by the bias block
ctle     inp, inn        core nets, common mode at vcm
ctle     outp, outn      slicer inputs (vs_p, vs_n)
ctle     ib_ctle         20 uA in, diode to vss inside
bias     ibias           50 uA in from the testbench, diode to vss inside
bias     en              high is on, low turns every output off
bias     ib_ctle         20 uA out to the ctle
bias     ib_vco          20 uA out to the VCO
bias     ib_cp           20 uA out to the charge pump
bias     vcm             2/3 vdd, to the termination centre tap only
bias     vc_mid          vdd/2, to the charge pump switch
=======  ==============  ====================================================

3. Results
----------

The figures below are from the schematic with wire loads, measured by
``benches/blocks/frontend.py`` ``measure()`` at each corner with eight slicers (clock low) on
the ctle outputs and 30 fF of route wire (scaled by wire) on each. Each corner takes about 3 CPU
seconds.

====================  ========  ========  ========  ===============
Figure                tt        ss_hot    ff_cold   Target (tt)
====================  ========  ========  ========  ===============
term_ohm_p, _n (Ohm)  50.0      54.4      45.9      50 +-10 %
pad_cap_ff            200.7     217.5     183.7     200
ctle_peak_ghz         1.01      0.85      1.21      1.0 +-20 %
ctle_peaking_db       5.39      5.17      5.41      4 to 6
ctle_dc_gain_db       0.97      1.03      1.13      about 0
ctle_p1db_mvppd       1170      1133      1146      1140
ctle_vocm_v           0.859     0.794     0.921     0.75 to 0.95
ctle_power_mw         2.96      2.58      3.42      about 3
bias_power_mw         0.178     0.154     0.207     0.5
vcm_v                 0.797     0.756     0.837     0.75 to 0.85
vc_mid_v              0.598     0.568     0.629     0.60
ib_ctle_ua            20.2      19.4      21.3      20
ib_vco_ua, ib_cp_ua   20.1      19.2      21.2      20
ib_off_ua             0.00001   0.0002    0.00001   0
vcm_off_v             0.00001   0.00006   0.000005  0
====================  ========  ========  ========  ===============

A transient run at ss_hot with the termination on vcm shows vcm within 5 mV of its final value
0.27 us after en rises, and vc_mid within 63 ns.

The peak frequency moves with the rppd and cap_cmim corners (both 10 %), so it is centred at
tt only. The ss_hot peak is 15 % low and the ff_cold peak 21 % high. The 1 dB point at ss_hot
is 0.6 % short of 1.5 times the 760 mVppd pad swing.

4. Testbench
------------

The AC testbench drives each pad from 50 Ohm through a 1 uF coupling capacitor, with both pads
through rx_pad into term and the ctle, and the bias block supplying vcm and ib_ctle. The
termination is taken at 1 MHz as the real part of the pad-to-vcm voltage over the source
current. The pad capacitance is that of a separate rx_pad at 1 GHz, biased at 2/3 vdd. The ctle
figures use the gain from the pad difference to the output difference. The peak is refined by
a parabola in log frequency, and the DC gain is the gain at 1 MHz.

The DC testbench sweeps the ctle input difference over +-0.8 V around vcm in 5 mV steps with
the same load. The 1 dB point is the smaller of the positive and negative input amplitudes at
which (vout - vout(0)) / (g0 vin) falls to -1 dB, with g0 fitted over +-20 mV. It is stated
peak to peak, twice that amplitude. Power, vocm, vcm, vc_mid and the bias currents are read at
zero input. bias_power_mw leaves out the 50 uA of the bench source. ib_off_ua and vcm_off_v come
from an operating point with en low.

5. Design notes
---------------

vcm at ss_hot was 0.746 V in the first run. The PMOS switches at the top of the dividers (4 and
2 um) had 0.5 to 1 kOhm on, which pulled both outputs down by 1.5 to 2.5 %. The switches were
widened to 16 um, and vcm at ss_hot is now 0.756 V.

The first ctle had no peaking (0.01 dB). Its zero (0.6 pF across 277 Ohm) sat next to the
output pole, and the source node was only 0.16 V above vss, so the tails were leaving
saturation. The degeneration capacitor was raised to about 2.4 pF, the output capacitor cut,
and the pair widened from 40 to 120 um so that the sources sit near 0.24 V.

The 1 dB point was 1107 mVppd, below 1.5 times the 760 mVppd pad swing. More degeneration
lowers the output swing for a given input, which delays compression. The degeneration rppd
went from 250 to 277 Ohm, which gave 1170 mVppd at 0.5 dB less DC gain, and
the degeneration capacitor was cut from 2.9 to 2.4 pF to bring the peaking back from 6.0 to
5.6 dB.

With the eight real slicers on the outputs instead of the 62 fF estimate, the peak moved down
by about 7 % (from 1.05 to 0.98 GHz at tt), so the output capacitor was sized with the slicers
and the route wire in place.
