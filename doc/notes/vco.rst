Ring VCO and clock buffers: vco and clkbuf
==========================================

1. Design
---------

The VCO is a four-stage pseudo-differential ring of current-starved inverters. Two rings of
four inverters (o0, o5, o2, o7 and o4, o1, o6, o3) are closed through each other, so every node
o(k) is driven from o(k+3) and lags o0 by k x 45 degrees. A weaker cross-coupled inverter holds
each node against its complement o(k+4). Without it the eight inverters would form one even
ring with a stable common-mode state, in which o(k) and o(k+4) are equal. Every inverter draws
its current through its own PMOS and NMOS starver, so the nodes swing rail to rail with ramps
whose slope is set by the ring current.

The ring current is built in three steps.

1. The control current is summed on the diode XMN0. It holds a fixed share of 1.7 x ib_vco, a
   vctrl-to-current stage and the proportional vote legs.
2. The vctrl stage is a wide NMOS in weak inversion with 16.6 kOhm of rppd under its source.
   Its output goes through a PMOS diode and mirror, so that the input device keeps its vds at
   the top of the fine range and at 1.14 V. The gate is the only connection to vctrl, so no DC
   current is taken from the loop filter.
3. The band DAC is four mirrors in cascade. Each one multiplies the current by its bit's factor
   when the bit is high, so the bands are geometric in frequency. The last mirror feeds the
   PMOS and NMOS bias diodes of the ring starvers.

A vote changes the control current by one leg. Each up(i) leg sinks current until its vote
arrives, and each dn(i) leg sinks only while its vote is high, so both can be NMOS legs from
one reference. The vote current is a fixed fraction of the reference and enters before the
band DAC, so a vote moves the frequency by the same fraction in every band.

When en is low every mirror gate is pulled to its off rail. The ring then draws no current,
o0..o3 are pulled low and o4..o7 high. That state is differential and not a steady state of
the ring, so the ring starts as soon as the bias currents come up. Every ring node carries one
pull-down and one pull-up device to keep the eight loads equal.

clkbuf has eight identical chains of four inverters with a fanout of about 2.5, from i(k) to
ph(k). The first inverter is small because it sees the slow ring ramp and loads the ring node.
Each output is sized for one slicer clock pin plus 15 fF plus the wire estimate of 20 fF.

2. Ports
--------

The subcircuit lines are listed below.

.. code-block:: spice

   .subckt vco vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco
   + o0 o1 o2 o3 o4 o5 o6 o7 vdd vss
   .subckt clkbuf i0 i1 i2 i3 i4 i5 i6 i7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

The ports are described in the following table.

============== =========================================================================
Port           Function
============== =========================================================================
vctrl          fine control from the loop filter capacitor, 0.35 to 0.85 V, gate only
b3..b0         band code, b0 is the LSB, a higher code gives a higher frequency
up0..up3       proportional votes, each high level raises f by about 0.18 %
dn0..dn3       proportional votes, each high level lowers f by about 0.18 %
en             high runs the ring, low stops it and its current
ib_vco         20 uA reference current into an NMOS diode
o0..o7         ring phases, o(k) lags o0 by k x 250 ps at 500 MHz, o(k+4) is the complement
i0..i7         clkbuf inputs, one ring phase each
ph0..ph7       full-rail clocks, ph(k) follows i(k) without inversion
============== =========================================================================

3. Measurement
--------------

benches/blocks/vco.py gives ``measure(corner)`` and ``start_state(corner, band, vctrl)``. The
frequency runs start the ring from an .ic on o0..o7 with en high and the ideal 20 uA reference,
and they include clkbuf with lumped output loads. The frequency is the mean over the last full
periods of o0 at vdd/2, and a run whose periods differ by more than 2 % fails as unsettled.

The band search measures band 8 at vc_mid (0.60 V), predicts the band nearest 500 MHz from a
nominal step of 5.5 % and walks from there until two neighbouring bands bracket 500 MHz. Both
are measured at 0.35 and 0.85 V, and the one that puts 500 MHz nearer the middle of its fine
range is chosen. Its 11-point fine curve, one run with all four up votes and a quadratic
interpolation for 500 MHz follow. A confirming run at that vctrl has the slicer subcircuit as load
and gives the frequency, phase skew, buffer delay, edges and both powers. When it misses
500 MHz by more than 0.05 %, vctrl is corrected with the local Kvco and the run repeated, at
most three times. The start-up run puts the bias block in front of the VCO, with 50 uA into
ibias through 10 MOhm and en rising in 50 ps, and counts eight cycles of o0 that swing from
below 10 % to above 90 % of vdd.

The figures are defined below.

==================== ========================================================================
Figure               Definition
==================== ========================================================================
vco_band             chosen band code
vco_band_position    (500 MHz - f_lo) / (f_hi - f_lo) in the chosen band, f at 0.35 and 0.85 V
vco_fine_range_pct   (f_hi - f_lo) / (f_hi + f_lo), the half range around the band centre
vco_kvco_mhz_per_v   slope between 0.55 and 0.65 V
vco_kvco_ratio       largest over smallest of the ten segment slopes of the fine curve
vco_band_step_pct    largest ratio of two neighbouring measured bands at 0.60 V, minus 1
vco_prop_step_pct    f with four up votes over f with none, minus 1
vco_vctrl_500        vctrl that gives 500 MHz within 0.05 % in the confirming run
phase_skew_ps        largest distance of a ph(k) rising edge from k x T/8 after a ph0 edge
clkbuf_delay_ps      mean delay from a rising i(k) to the rising ph(k) at vdd/2, all phases
clkbuf_edge_ps       20 to 80 % rise time of ph0
vco_power_mw         mean power from the vco supply over three periods
clkbuf_power_mw      mean power from the clkbuf supply over three periods, loads excluded
vco_vctrl_current_na mean current drawn from vctrl over three periods
vco_start_ns         en at vdd/2 to the eighth full-swing cycle of o0
vco_runs             ngspice runs taken by the measurement
==================== ========================================================================

``start_state`` runs the ring, clkbuf and slicer loads (instances xvco and xclk) from the same
.ic and returns the frequency and every vco and clkbuf node voltage at the last rising
crossing of o0 through vdd/2. Internal nodes are named as in ``xvco.pb`` and ``xclk.a3_2``,
ports by their net (o0..o7, ph0..ph7).

4. Results
----------

The figures below are schematic results of ``measure()`` at each corner, from hand runs in which
ib_vco came from an ideal 20 µA source and the slicer subcircuit of spice/ loaded the phases. tt
and ss_hot ran side by side, ff_cold alone, and the CPU seconds are those of the whole
``measure()`` call. The bench now takes ib_vco from the bias block as the lane does, which moves
the chosen band at ss_hot to 10 and at ff_cold to 3. The figures of the sign-off run are in the
datasheet.

====================== ========= ========= ========= ================
Figure                 tt        ss_hot    ff_cold   Target
====================== ========= ========= ========= ================
vco_band               6         9         4
vco_band_position      0.562     0.568     0.437     0.25 to 0.75
vco_fine_range_pct     13.6      11.0      15.9      10 or more
vco_kvco_mhz_per_v     270       221       328       near 200
vco_kvco_ratio         1.11      1.16      1.09      2 or less
vco_band_step_pct      5.18      4.69      5.62      6.5 or less
vco_prop_step_pct      0.705     0.634     0.762     about 0.75
vco_vctrl_500          0.6234    0.6235    0.5627
vco_f_confirm_mhz      500.028   500.028   500.037   500 +- 0.25
phase_skew_ps          0.15      0.17      0.11
clkbuf_delay_ps        273       360       210
clkbuf_edge_ps         54        76        38        about 40 to 60
vco_power_mw           0.84      0.70      0.94      2.5 or less
clkbuf_power_mw        0.63      0.57      0.70      2.5 or less
vco_vctrl_current_na   0.004     0.002     0.007     none
vco_start_ns           27.8      30.0      26.2
vco_runs               18        18        18        about 20
CPU seconds            140       137       143       about 120
====================== ========= ========= ========= ================

Every phase carries the same load and the devices carry no mismatch, so the phase skew is
numerical. A separate run at tt in band 6 at 0.6235 V gave +0.691 % with four up votes and
-0.690 % with four dn votes. With en low the vco drew 14 nA (tt), 83 nA (ss_hot) and 4 nA
(ff_cold) from its supply, clkbuf drew 4 to 9 nA, and o0..o3 sat at 0 V and o4..o7 at vdd. The
20 uA of ib_vco is not counted, because the bias block turns it off in idle. ``start_state`` at tt in
band 6 at 0.6235 V returned 500.046 MHz and 107 node voltages in 33 CPU seconds.

The frequency of every band at vctrl = 0.60 V is listed below in MHz, from 16 frequency runs
per corner. At tt the bands cover 0.72 to 1.52 times 500 MHz.

====== ========= ========= =========
Band   tt        ss_hot    ff_cold
====== ========= ========= =========
0      360.8     320.0     409.0
1      380.9     336.7     433.5
2      401.3     353.1     458.0
3      423.3     371.0     485.0
4      446.2     390.1     512.3
5      469.9     408.9     541.6
6      493.7     427.0     570.8
7      519.2     446.6     602.9
8      544.7     472.6     630.3
9      572.9     494.8     665.4
10     601.1     516.3     700.2
11     631.5     539.4     738.4
12     662.6     563.5     776.7
13     694.4     586.6     817.6
14     726.0     608.5     857.9
15     759.4     631.5     901.8
====== ========= ========= =========

The following points are open.

* The clkbuf edges are 76 ps at ss_hot and 38 ps at ff_cold, against about 40 to 60 ps. The
  sizing puts tt at 54 ps, at the geometric middle of the corner spread.
* Kvco is 221 to 328 MHz/V rather than near 200 MHz/V. It is held this high so that the fine
  range stays above +-10 % at ss_hot, where the degeneration resistor is 10 % higher.
* The band range at tt is 0.72 to 1.52 times 500 MHz rather than 0.6 to 1.6, because the steps
  shrink towards the upper bands and the largest step is kept below 6.5 %. 500 MHz still falls
  in band 4 to 9 over the corners, with at least four spare bands on either side.
* ``measure()`` takes 137 to 143 CPU seconds per corner, above the aim of about 120. Most of it
  is the 16 frequency runs.

5. Design notes
---------------

Each design failure met while the blocks were brought up is described below with its cause and
the fix.

Duplicate device name
   The first netlist did not load ("device already exists") because the enable inverter and the
   enable switch were both named XMNEN. The inverters are now named XMPI and XMNI.

Band DAC out of headroom
   With 3 um NMOS diodes and 8 um PMOS mirrors at 40 uA, f(15)/f(8) was 1.25 where the current
   ratio was 1.52, because the upper bands ran the mirrors out of vds. The DAC devices were made
   two to four times wider.

Slow settling of the ring bias
   The periods of a run started from idle were still changing by 0.1 % after five cycles. The
   bias lines pb and nb carried the gates of sixteen starvers of 0.5 um length (0.6 pF) from a
   60 uA diode. The starvers are now 0.25 um long, and the frequency runs start from an .ic on
   o0..o7 with the bias at its operating point.

Fine range compressed at the top
   The vctrl device first drained into the summing node at 0.55 V, so it entered triode above
   vctrl = 0.7 V and the fine range was only +-4.5 %. It now drains into its own PMOS diode. At
   ss_hot the enable switch in series with that diode then dropped 0.12 V and caused the same
   compression, so the enable was moved below the degeneration resistor.

Ring frequency sublinear in current
   With minimum-width drivers the frequency rose only as the 0.6th power of the ring current at
   the upper bands, so neither the fine range nor the band range reached their targets. The
   driver switches limited the current rather than the starvers. The drivers were widened
   3.5 times, which brings the exponent to 0.8 to 1.

Uneven band steps
   Binary legs sized from 1.062^(2^i) gave steps from 4.2 % (b0) to 8.8 % (the b3 carry at
   7 to 8) at tt. The frequency rises slower than the current, and the narrow b0 leg (0.35 to
   0.5 um) did not hold its width ratio, so its step moved with the corner (7.3 % at ff_cold
   against 6.4 % at tt). b0 was moved to the PMOS stage with the widest unit, and every leg was
   resized from the measured ratio of its bit. The largest step is now 5.6 % (tt), 5.8 %
   (ss_hot) and 6.0 % (ff_cold) over all sixteen bands.

Proportional step varying with the corner
   PMOS vote legs of 0.15 um by 5 um gave 0.29 % at tt for four votes, and at 1.9 um length
   0.47 % at ss_hot against 1.12 % at ff_cold. The legs are now NMOS of 1 um width from a vote
   diode with 1 um fingers, which holds the step within 0.63 to 0.76 % over the corners.
