Bit-by-bit link model: model/
=============================

1. Design
---------

The model in model/ carries the analog lane around the logic one rx_clk cycle (16 UI) per call
of ``Link.step``, and bit by bit inside it. It is plain Python. The slicer input is a linear sum
of the transistor front end's step responses, the ring is advanced from one phase crossing to the
next, and both loops act on its frequency as the block benches measured them. Noise is off unless
a random jitter is asked for.

1.1 Slicer input
~~~~~~~~~~~~~~~~

benches/blocks/pulse.py gives the step responses s_v (victim) and s_a (aggressor) of vs_p − vs_n
from the bench transmitter's 50 % crossing, on a 5 ps grid for 30 ns. With bits a_k and g_k of
±1 launched at kT, the slicer input is

    v(t) = v_mid + ½ Σ a_k p_v(t − kT) + ½ Σ g_k p_a(t − kT),    p(t) = s(t) − s(t − T),

where v_mid lies midway between the all-low and all-high levels. The victim step swings the full
800 mVppd, so its settled value carries the ctle's compression at DC. For the periodic PRBS7 of
the logic bench one period (127 UI) is summed by FFT on a grid of T/64, and a sample costs one
linear interpolation. A sample at time t reads the table at the data phase

    τ = (t − t₀)/T − (J/2) sin(2π f_J t) + (1/T) ∫₀ᵗ δ(u) du,

so that frequency offset (T = 500 ps / (1 + ppm 10⁻⁶)), sinusoidal jitter (J UIpp at f_J), a
down-spread δ(t) and the start phase enter as the sampling time relative to the data. The
spread is a triangle at f_m from 0 down to −D and back, with a fraction p of its period gone at
t = 0. Its integral is closed-form. With x the fractional part of f_m u + p, the unit
triangle's area from the last period boundary is x² below x = ½ and ½ − (1 − x)² above, and a
whole period adds ½, so a period holds the data back by D/(2 f_m T) UI (151.5 UI for 5000 ppm
at 33 kHz).

Inside a corrupted span the pulses of the inverted bits are taken out twice, sample by sample.
The spans are placed by bit at a fixed rate, so the model refuses a corrupted span on spread
data. The lane comparison sums the lane's own 200 bits from the transmitters' rest level
instead.

The eye centre c (UI after a bit's launch) is found on the table as benches/eye_timing.py finds it
on the front end. With ``start_ui`` = φ the data is placed so that the data slicers sample φ UI
after the eye centre (late positive) when the ring sits where the PLL leaves it: ph0 at the slicer
pins crossing the divider delay before each reference edge at the pfd.

1.2 Ring and samplers
~~~~~~~~~~~~~~~~~~~~~

The ring phase θ (cycles) advances at

    f = f_b(band, vctrl, temperature) · (1 + ρ),

where f_b interpolates the VCO table's curve of that band at the present temperature and ρ is the
proportional term of the votes. Phase k of eight crosses at θ = n + k/8, and its slicer samples at
that crossing plus the clkbuf delay and the slicer aperture. Data slicers sit on the even phases
and edge slicers on the odd ones. The decision is v > 0 (or the slicer's offset).

1.3 Phase loop
~~~~~~~~~~~~~~

Slice i of cycle n votes on d(i), e(i) and d(i+1): no vote without a transition, up when e(i)
equals d(i+1) (late clock), dn otherwise. With u up and d dn votes in the cycle, and c slices
whose vote (up, dn or none) differs from their own vote in the cycle before, the ring runs for
one cycle at

    ρ = ¼ [u v_up + d v_dn + c v_ch],

starting at ring phase n + 1/2 + (L T + t_clk)/(4 T). Here 1/2 is the mean ring phase of the four
edge samplers, t_clk the clkbuf delay and L the latency from a data edge to the ring's change of
frequency. v_up, v_dn and v_ch are the changes of frequency for an up vote, a dn vote and a vote
change of all four slices, fitted to the phase-loop bench's own vote sequence
(doc/notes/phase_loop.rst, Section 9). Parameters without them keep the earlier split, in which
v_up and v_dn are the bench's steps s_up and s_dn plus r − (s_up + s_dn)/2, with r the mean
offset under random votes, and v_ch is nought. In the phase loop (fa_sel low) R is
shorted and C2 is open, so vctrl is the voltage on C1, and each cycle adds

    ΔV = (u I_bb,up − d I_bb,dn) / (C1 f).

1.4 Acquisition loop
~~~~~~~~~~~~~~~~~~~~

With fa_sel high a tri-state pfd compares the reference at the pfd (edges at k · 8 ns plus the
refbuf delay) with rx_clk (every fourth ph0 crossing at the pins plus the div2 and rx_clk delays).
An edge sets its output, both high clear after the reset delay, and an edge that comes during
the reset is lost. The pump current I = I_up·UP − I_dn·DN drives C2 in parallel with R and C1,
solved exactly for each interval of constant current:

    Q = C1 V1 + C2 V,  dQ/dt = I,   D = V − V1 → I R C1/(C1 + C2) with τ = R C1 C2/(C1 + C2).

The ring reads vctrl every quarter cycle. The proportional votes act in this mode too, as in the
circuit, but the bang-bang pump does not.

1.5 Controls
~~~~~~~~~~~~

The controls below are read at the start of each step. While en is low the bias is off, so
neither pump nor vc_mid acts.

============ =========================================================================
Control      Effect
============ =========================================================================
vc_hold      vctrl = vc_mid, no pump. C1 relaxes to vc_mid through R when fa_sel is high.
en low       ring stopped (``Word.period`` None, 8 ns a step), filter charge held. After
             en rises the ring starts at θ = 0 after vco_start.
div_rst      rx_clk held (period None). The first ph0 crossing after release gives the
             first rx_clk edge.
band         f_b switches at once.
temperature  ``Link.temperature`` selects the corner, cold or hot curves between steps.
============ =========================================================================

``Word.bits`` holds the last 16 data decisions with bit 0 earliest, ``Word.time`` is the rx_clk
edge that ends the cycle, and ``Word.phase_ui`` the last data sample's phase from the eye centre.

2. Parameters
-------------

``Params.from_blocks`` takes the figures that the blocks bench prints, the VCO table, the step
responses and the phase-loop run. The parameters and their sources are listed below. Values are
those of the hand run at tt in Section 5.

==================== ========================= ============= ========================================
Parameter            tt                        Bench         Figure
==================== ========================= ============= ========================================
victim_step          843 mV, 30 ns             pulse.py      step at vs_p − vs_n
aggressor_step       29 mV peak                pulse.py      step at vs_p − vs_n
aperture             32 ps                     slicer.py     slicer_aperture_ps
clkbuf_delay         273 ps                    vco.py        clkbuf_delay_ps
divider_delay        720 ps                    digital.py    div4_div2_delay_ps, div4_rx_clk_delay_ps
refbuf_delay         103 ps                    digital.py    refbuf_delay_ps
pfd_reset            423 ps                    digital.py    pfd_reset_ps
vco_start            28 ns                     vco.py        vco_start_ns
latency_ui           6.6 UI                    phase_loop.py latency_ui
up_step, dn_step     +0.71 %, −0.71 %          phase_loop.py up_step, dn_step
random_offset        0                         phase_loop.py random_offset
vote terms           none (the split)          phase_loop.py vote_up, vote_dn, vote_change
f0, f_scale          500 MHz, 1                phase_loop.py f0
pump_vote_up, _dn    1.01 µA                   loop.py       cp_ibb_up_ua, cp_ibb_dn_ua
pump_pfd_up, _dn     93 µA, 96 µA              loop.py       cp_ipfd_up_ua, cp_ipfd_dn_ua
r_filter, c1, c2     5.1 kΩ, 23.2 pF, 1.22 pF  loop.py       lf_r_kohm, lf_c1_pf, lf_c2_pf
vc_mid               0.60 V                    frontend.py   vc_mid_v
band, vctrl_500      6, 0.611 V                vco.py        vco_band, vco_vctrl_500
curves               16 bands, 3 temperatures  vco.py        VcoTable.curve, VcoTable.f_mid
==================== ========================= ============= ========================================

The VCO table is asked for the curve of the VCO bench's band at the corner, cold and hot, and
for f at vc_mid of that band's neighbours. Every other band takes the shape of the nearest
measured curve, scaled to the neighbour's own f at vc_mid or, further out, by the band ratio
fitted to those points. The JSON marks each curve measured or extension. All curves are then
scaled by f_scale so that the corner curve passes through the phase-loop run's f0 at its band
and vctrl, because that run carries the real slicer loads. A scale more than 5 % from 1 is
refused.

A hand run of ``from_blocks`` at tt with benches/blocks/vco.py's VcoTable and band 6 made 21 VCO
runs (252 CPU seconds, all in the table) and gave curves from 354 to 720 MHz at vc_mid over the
16 bands at 27 °C, with band 6 measured and the others extended at each temperature.

``Params.save`` writes JSON with one field a line, and ``Params.load`` refuses a file with a
missing, unknown or garbled field.

3. Figures
----------

``compare.lane_figures`` runs the lane's 200 bits (seeds 0x5A and 0x13) from the lane's start:
the ring's ph0 crossing at t = 0, the band's vctrl set so that f_b (1 + r) = 500 MHz, the data
delayed as okapi.lane.data_delay does with the model's own eye centre, and the phase loop closed.
It returns the figures below by the definitions of architecture Section 7, over the same 127
checked bits after 32 settling bits, with okapi.measure doing every fold.

=========================== ====================================================================
Figure                      Definition
=========================== ====================================================================
eye_height_mv               inner opening at the best phase over the checked bits
eye_width_ui                opening at 0 V
sampling_margin_ui          nearest eye edge from the data sampling instants
phase_error_bit32_ui        phase of the first checked sampling instant from the eye centre
dither_uipp                 peak-to-peak wander over the checked bits
freq_error_bits0_31_ppm     mean ph0 frequency over bits 0 to 31 against 500 MHz
=========================== ====================================================================

``compare.start_sweep`` repeats the lane's start-phase sweep and returns the phase error at bit 32
for each offset (−0.25, 0 and +0.25 UI by default).

4. Speed
--------

The model's own CPU time was counted over a fixed number of steps (hand runs without cocotb, on
the shared machine at a load of about five of its eight cores). The +1000 ppm case with 0.2 UIpp
of sinusoidal jitter at 1 MHz ran 250,700 steps (2.004 ms, 700 of them in the PLL) in 21.7 CPU
seconds on synthetic tt-like parameters and in 27.5 CPU seconds on those of Section 5, that is
9,100 to 11,600 steps per CPU second. A step costs about 90 µs in the phase loop or with vctrl
held, and about 145 µs in the PLL, where the filter is solved every quarter cycle. Building a Link
takes about 0.3 CPU seconds (the eye centre), lane_figures about 1 CPU second, and pulse.measure
25 to 30 CPU seconds at tt.

5. First comparison with the lane
---------------------------------

A hand run at tt called pulse.measure on the schematic front end, Params.from_blocks, and
compare.lane_figures and compare.start_sweep on the lane's bits (okapi.lane.bits()), from a scratch
script. ``python3 benches/blocks/digital.py tt`` (hand run) gave the divider, refbuf and pfd
figures. The other parameters were typed in from the datasheet's tt
column, because the VCO table and the phase-loop run were not ready: band 6 at 0.611 V with
269 MHz/V and bands 5.2 % apart, a latency of 6.6 UI (the bbpd bench's figure), the static steps
of ±0.71 % and no random-vote offset. A hand run of benches/blocks/phase_loop.py at tt, band 6 and
0.611 V failed in its own checks (11 of 64 random votes differed from the data's skews) while that
bench was still being written. The table below sets the model against the lane's datasheet
figures (schematic, commit 9346820).

============================ ========= ============= ============= ==========
Figure                       Lane      Model, static Model, trial  Difference
                                       steps         steps         (static)
============================ ========= ============= ============= ==========
eye height (mVppd)           692       713           713           +3.0 %
eye width (UI)               0.902     0.909         0.909         +0.8 %
sampling margin (UI)         0.355     0.437         0.406         +23 %
phase error at bit 32 (UI)   0.096     0.006         0.048
dither (UIpp)                0.103     0.030         0.061
start −0.25 UI, bit 32 (UI)  −0.067    −0.153        −0.063
start +0.25 UI, bit 32 (UI)  +0.205    +0.169        +0.243
============================ ========= ============= ============= ==========

The eyes agree within 3 %. With the static, symmetric steps the model holds its start phase and
scores about 0.44 UI of margin, as design-review R11 expected, 23 % off the lane and outside the
20 % that the specification allows. In the lane the early start was pulled back 0.18 UI in
32 bits, faster than a full static vote can pull (0.0071 UI a bit), and its frequency at bit 32
was −8615 ppm, more than the static step. A random-vote offset alone does not reproduce the
walk: offsets of 0 to −0.4 % with the first lane's uncorrected C1 moved the model's phase at
bit 32 only from +0.006 to +0.030 UI.

The column of trial steps used the figures of a trial run of benches/blocks/phase_loop.py at tt
(up +0.62 %, dn −1.13 %, random-vote offset −0.65 %, latency 9.0 UI), which that bench itself
rejected because its quiet frequency drifted by 0.74 % after the votes. With C1 left where the
first lane had it (no correction for the random-vote offset), the model then pulls an early
start back to −0.063 UI and leaves a late one at +0.243 UI, as the lane did, and its margin comes
within 15 % of the lane's. With C1 corrected as the lane now starts, the same steps gave a margin
of 0.364 UI and a phase error at bit 32 of −0.035 UI. These figures show that the model's
structure carries the lane's walk once the steps under real vote pulses are measured, and they
are an indication only until the phase-loop bench passes its own checks.

6. Failures met
---------------

6.1 Coupling droop in the step response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench transmitters couple through 10 nF into about 104 Ω per side, a 1 µs high pass. Over
the 30 ns of a step response this droops the settled level by about 1.3 %, and a sum of such
steps would lose that much of its DC level. pulse.py now undoes the high pass,
v + (1/τ)∫(v − v_rest) dt, before taking the responses. At tt the victim step then stays within
0.2 mV over its last 10 ns.

6.2 The random-vote term on every vote
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first test of a fixed vote stream found the phase moving 20 % less than the step times the
count. Its steps were unequal (0.71 % up, 0.43 % dn) with no random-vote offset, so the switching
term r − (s_up + s_dn)/2 acted on every vote. The term is intended, so the test now sets r to the
steps' mean and a second test checks the term alone.

6.3 Sign of the dn step
~~~~~~~~~~~~~~~~~~~~~~~

The first version took dn_step as a magnitude. The VCO's steps are quoted signed (+0.691 % and
−0.690 %), and a slip that swaps the vote legs must give the model an up step below zero, so both
steps are now signed.
