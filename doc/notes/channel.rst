Channel and bench transmitters
==============================

1. Channel
----------

channel/channel.sp holds the package-and-board channel of the testbench. It is
not part of the IP, so it is built from ideal R, L, C and K elements and has no
corner dependence. Four single-ended 50 ohm lines lie in the order vp, vn, ap,
an. Each line is a ladder of 40 pi sections of 12.5 ps (0.5 ns in all), made
of eight cells of five coupled sections.

The subcircuit ports are listed below.

======== ===================================
Port     Function
======== ===================================
vp, vn   victim pair, transmitter end
vop, von victim pair, receiver end
ap, an   aggressor pair, transmitter end
aop, aon aggressor pair, far end
======== ===================================

Conductor loss is modelled by three parallel R-L skin branches in the series
arm, one per section in turn, plus a DC share. Their sum follows R growing with
sqrt(f). Dielectric loss is modelled by two series R-C branches in the shunt arm
on alternate nodes, whose sum follows G growing with f. Only vn and ap are
neighbours, so the aggressor couples unequally into the two victim lines. The
coupling is inductive (k = 0.17 per section) and capacitive (12.5 fF per
section, about a third of the inductive ratio), so far-end crosstalk remains.

The loss per unit delay is far higher than in any real board trace. This keeps
the ladder short enough for the lane transient while the loss at 1 GHz matches
a long trace.

The values per line are given below.

========================= ======================= ================================
Quantity                  Value                   Note
========================= ======================= ================================
Delay                     0.5 ns                  40 sections
L per section             0.625 nH                50 ohm at high frequency
C per section             0.215 pF                dielectric branches add the rest
DC resistance             4 ohm
Skin branches             34.0, 59.7, 192.4 ohm   corners 0.1, 0.8, 6 GHz
Dielectric branches       10.7, 46.2 mS           corners 1.5, 8 GHz
Coupling vn to ap         k 0.17, 12.5 fF         per section
Elements                  792
========================= ======================= ================================

2. Measured channel
-------------------

All figures below come from ngspice runs of channel/channel.sp between 50 ohm
ports (100 ohm differential) without pads. tests/test_channel.py checks the
first two at every corner, and the pulse agreement at tt.

The results are listed below.

=================================== ============================
Figure                              Result
=================================== ============================
SDD21 at 1 GHz                      -7.01 dB (limit 7.0 +- 0.2 dB)
FEXT at 1 GHz, aggressor to victim  -30.4 dB (limit -30 +- 3 dB)
SDD21 at 5 GHz                      -22.0 dB
SDD11, 100 to 300 MHz               -11 dB worst
SDD11, 1 to 5 GHz                   -18 dB worst
Pulse peak, 500 ps pulse            0.676 of the source step
First post-cursor                   0.110 of the source step
Pulse against FFT of SDD21          peak within 0.23 %, RMS error 0.25 % of peak
CPU, 100 ns transient at 2 ps       9.1 s, ngspice start included
=================================== ============================

The pulse check drives the victim with a 500 ps pulse of 30 ps edges, runs a
20 ns transient at a 2 ps step, and compares it with the inverse FFT of SDD21
from an AC sweep on the 48.8 MHz bins up to 25 GHz. The test limits are 3 % on
the peak and 1 % of the peak on the RMS error.

The ladder was compared with one of 168 sections with the same totals. The
difference is 0.2 dB and 2 degrees at 3 GHz, and 0.9 dB and 6 degrees at 5 GHz.

3. Bench transmitters
---------------------

okapi/tx.py writes the victim and aggressor transmitters and the channel as
SPICE text. bench_text() returns element lines, all named with the prefix
btx\_, that end at the receiver pad nodes. The receiver's own pads and
termination belong to the IP and are not included.

The transmitter values are given below.

=================== =========================================================
Item                Value
=================== =========================================================
Swing               800 mVppd into a matched 100 ohm load
Source              PWL per side, 0.8 Vpp open circuit, behind 50 ohm
Common mode         half of vdd_node through a sensing E source (0 V if None)
Edges               30 ps, 0 to 100 %, linear
Pad and ESD         200 fF per side at the transmitter and at the aggressor far end
AC coupling         10 nF per side (1 us with the 100 ohm around it)
Aggressor far end   50 ohm per side to ground
=================== =========================================================

Victim bit k holds its level between the 50 % crossings at
delay_s + k*ui and delay_s + (k+1)*ui, and each edge is centred on that
boundary. Bit 1 drives rx_p above rx_n. Before the first edge the source sits
at its common mode, so the operating point charges the coupling capacitors to
the mean of the data. The transient must start from that operating point and
not with uic, because the coupling capacitors would otherwise settle with a
1 us time constant. The aggressor uses its own bits and starts at
aggressor_delay_s, which defaults to delay_s.

okapi/prbs.py generates PRBS7 (x^7 + x^6 + 1). Every bit obeys
b[n] = b[n-7] xor b[n-6], so a self-synchronising checker locks after seven
bits. The seed holds the seven bits before the first output. From the default
seed 0x7F the sequence starts with six zeros and a one, and self_check()
confirms a period of 127 bits with 64 ones.

4. Design notes
---------------

ngspice parameter expressions have no pi here. The first deck failed with an
undefined parameter, so the file defines chan_twopi.

The first cut set the coupling at k = 0.06 with 20 fF per section and gave
FEXT of -45 dB. The capacitive ratio was close to the inductive one, so the two
far-end terms nearly cancelled. Lowering the capacitance to a third of the
inductive ratio and raising k reached -30 dB.

The first ladder had 24 sections of 25 ps and put R0 in every section. It met
7.0 dB at 1 GHz but lost 2.8 dB more than a 168-section ladder at 5 GHz, with
30 degrees of phase error. A lumped ladder overstates attenuation by about
(w*tsec)^2/8, which is 8 % at 5 GHz for 25 ps sections. The fix was 40 sections
of 12.5 ps over 0.5 ns, with R0 moved to one section per cell to save nodes.

The first inverse-FFT function took the real part of the first AC bin as the DC
value. On a synthetic pure delay it left a baseline offset, because the phase
at the first bin is not small. It now takes the magnitude, which is exact for a
passive channel at low frequency.

5. Open items and caveats
-------------------------

The transient of the channel alone costs 9.1 CPU s per 100 ns at a 2 ps step,
above the few seconds aimed for. The 24-section ladder cost 7.5 s but did not
hold to 5 GHz.

SDD11 reaches -11 dB between 100 and 300 MHz. The line is short there, and its
series skin resistance acts as a lumped impedance between the ports.

FEXT nearly cancels below 300 MHz, because the skin and dielectric branches are
not coupled and the inductive share falls there. The curve in
doc/channel_loss.png shows a shelf near -47 dB for that reason.

The channel is the project's own model. No compliance with a standard is claimed.
