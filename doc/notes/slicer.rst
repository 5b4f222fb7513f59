Slicer
======

1. Design
---------

The slicer is a StrongARM latch followed by an SR latch, so that q and qb hold each decision
for the whole 2 ns period. The clock evaluates when high and precharges when low. q high means
that inp was above inn at the sampling instant.

An NMOS input pair (24 um / 0.15 um, 12 fingers) sits on a clocked tail switch. Above it, a
cross-coupled NMOS pair (12 um / 0.15 um) and PMOS pair (4 um / 0.13 um) regenerate on outn and
outp. Four PMOS switches precharge outn, outp and the pair's drains dn and dp to vdd while the
clock is low, so that no charge is carried from one decision to the next.

The input pair is sized for matching after Pelgrom's law. The PDK's mismatch model gives a
threshold spread of 3.9 mV um divided by the square root of the gate area of each device, so
the 3.6 um2 of each input device puts 2.9 mV rms on the pair's threshold difference. The area
is bought with width rather than length, which keeps gm/ID high and the average input
capacitance near 45 fF per input (tt). The cross-coupled NMOS pair was found to refer most of
its threshold mismatch to the input, probably because its turn-on sets the moment at which outn
and outp start to fall. It is therefore also sized for area (1.8 um2), again at short length,
since its gate is most of the capacitance on outn and outp.

outn low sets and outp low resets a latch of two NAND gates. outn and outp drive the bottom
device of each NMOS stack, whose gate charge is the same for either stored state. A NAND latch
clears its second output only after the first one has switched. To shorten that path, two
inverters with a high switching threshold detect the falling side early and pull the opposite
output down through an assist NMOS. The keeping devices of the NAND gates are small, so that the
assist overrides them.

Wire loads of 0.5 to 2 fF (times the corner's wire factor) are placed on every internal net.

2. Ports
--------

The subcircuit line is shown below.

.. code-block:: spice

   .subckt slicer inp inn clk q qb vdd vss

The ports are listed in the following table.

====== ====== ===============================================================
Port   Type   Function
====== ====== ===============================================================
inp    input  positive data input, common mode 0.75 to 0.95 V
inn    input  negative data input
clk    input  full-rail clock, evaluates while high
q      output decision, high when inp > inn, held for the whole period
qb     output complement of q
vdd    supply 1.14 to 1.26 V
vss    supply ground
====== ====== ===============================================================

3. Performance
--------------

The figures below come from benches/blocks/slicer.py on the schematic with wire loads. The
clock is a 50 ps (0 to 100 %) pulse at 500 MHz through 200 Ohm, and q and qb each carry
5 fF plus the wire factor times 5 fF. All times are taken from the clock's vdd/2 crossing at
the clk pin.

================================ ====== ====== ======= ========================================
Figure                           tt     ss_hot ff_cold Definition
================================ ====== ====== ======= ========================================
slicer_aperture_ps               32.4   37.4   27.9    clock crossing to the sampling instant
slicer_tcq_20mv_ps               165.6  240.1  123.8   clock crossing to q at vdd/2, 20 mV input
slicer_tcq_200mv_ps              129.5  176.5  98.9    as above, 200 mV input
slicer_power_uw                  115.8  105.4  129.5   vdd power at 500 MHz, q toggling
slicer_resolves_5mv              1      1      1       5 mV of either sign resolved in 2 ns
================================ ====== ====== ======= ========================================

The input-referred offset of the eight instances, measured by benches/offsets.py with the
PDK's mismatch libraries, is given in the next table for seeds 1 to 10. The 80 offsets have an
rms value of 4.4 mV.

================== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
Seed               1    2    3    4    5    6    7    8    9    10
================== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
slicer_offset_mv   6    6    8    12   9    6    8    6    10   7
================== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====

The worst offset of the 80 draws is 12 mV, so the 20 mV limit is met while the 10 mV design
target is missed by 2 mV. A lower offset needs more gate area in the input and latch pairs, at
the cost of input capacitance and delay.

4. Testbenches
--------------

4.1 Delay, power and sensitivity
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A differential level is applied in each period, and it changes 0.5 ns before the next rising
clock edge. The sequence -200, +20, -20, +200, -200, +5, -5, +5 mV makes every measured cycle
start from the opposite stored decision. clk-to-q is the worst of both polarities and of the
input common modes 0.75, 0.85 and 0.95 V. Power is the mean vdd power over six whole periods at
0.85 V. A 5 mV input counts as resolved when q is correct 0.1 ns before the next edge.

4.2 Aperture
^^^^^^^^^^^^

The sampling instant is found from the data timing at which a step from -10 mV to +10 mV (or
back) is taken half of the time. Each trial holds the old level through one decision and steps
to the new level, with a 10 ps edge, at a chosen delay after the next clock edge. Early steps
are taken and late ones are not. A grid of nine delays from -150 to +150 ps is refined three
times around the flip for both step directions, and the two flip points are averaged. The
aperture delay is that average less the time of the clock's vdd/2 crossing at the pin.

4.3 Offsets
^^^^^^^^^^^

Eight slicers share one differential input, and each has its own 200 Ohm clock resistor and
output loads. The input is a staircase, held at one level per clock period, that sweeps from
-80 mV to +80 mV, and in a second run of the same deck (benches/decks/offsets.sp, sweep=-1)
from +80 mV to -80 mV. Both runs are made at once and hold the same mismatch draws, because the
kit draws them per device in netlist order. It moves in 2 mV steps within 30 mV of zero and
5 mV steps beyond. The flip of each sweep is placed after as many samples as read the old
decision, midway between two levels. The offset is the mean of the up and down flips, which
removes hysteresis. A slicer that does not flip within the sweep makes the bench fail. One
sample takes about 45 CPU seconds and half that in wall time on a loaded machine, and gives
the same offsets as the earlier single run that swept up and back (seeds 0, 3 and 4 at tt).

The PDK draws its mismatch for every device instance. Two equal slicers in one run therefore
have different offsets, and a different seed gives a different set. Without the mismatch
libraries all eight offsets are zero.

The planted fault tests/faults/slicer_unequal_pair.patch changes the width of XM2 from 24 um
to 14 um. With seed 1 the worst offset is then 57.5 mV (all eight near -50 mV), against 6.0 mV
without the patch.

5. Design issues
----------------

5.1 Hysteresis from the NAND latch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first version outn and outp drove the top device of the NAND stacks. The gate charge
of that device depends on whether the internal stack node is held low, so it depended on the
stored state. The latch then kept at least 10 mV of hysteresis (-10 mV was read as high after a
+10 mV decision). Moving outn and outp to the bottom device, whose source is at vss, removed it.

5.2 Slow second output of the NAND latch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A reset cleared q only after qb had risen through the other NAND gate, so q fell about 300 ps
after the clock at ss_hot with 20 mV. Wider NAND gates loaded outn and outp and gained
nothing. Skewed inverters on outn and outp, each driving an NMOS that pulls the opposite output
low, brought both edges of q to about 240 ps.

5.3 Offset of the cross-coupled NMOS pair
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the cross-coupled NMOS at 3 um / 0.15 um, the offset with only that pair mismatched was
about 6 mV rms in eight draws, against 8.2 mV rms of threshold difference in the pair itself.
Its mismatch is hardly divided by the input pair's gain, so it was enlarged to 1.8 um2.

5.4 Stalled regeneration with long latch devices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At 6 um / 0.3 um the cross-coupled NMOS brought outn and outp together to about 0.5 V at
ss_hot, where they regenerated slowly, and q rose 275 ps after the clock at 20 mV and 0.95 V
common mode. The same area at 12 um / 0.15 um, with the PMOS pair at 4 um, gives more gm for
the same gate capacitance and brought the worst case to 240 ps.

5.5 Decision dither near the threshold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Even with the latch fixed, the decision near the threshold can alternate for two or three
steps of the staircase, because some memory of the last decision remains. A rule that required
a single flip rejected good slicers. The flip is now placed by counting the samples that read
the old decision, and only dither spread over more than 10 mV is rejected.

5.6 CPU time of the offsets bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With a 5 ps time step, which ngspice also takes as its largest step, one sample took 225 CPU
seconds. A 50 ps step and 2 mV steps near zero give about 30 seconds, and the offsets move by
at most 0.5 mV against the 5 ps run.
