IBIS-AMI receive model: ami/
============================

1. Design
---------

The receive model for board and package teams is ami/okapi_rx.cpp, one C++ file that g++
builds into build/ami/okapi_rx.so (``make ami``, ``-O2 -fPIC -shared``). The same target copies
ami/okapi_rx.ami and ami/okapi_rx.ibs beside it, so build/ami/ holds the kit as it is shipped.

The IBIS file describes the pads only. Each pad is a 200 fF C_comp with 50 Ω to vcm (a linear
GND Clamp table of 0.80, 0.76 and 0.84 V at typ, min and max), Model_type Input_diff with a
[Diff Pin] threshold of 20 mV. A host therefore computes the channel's response at the pads with
that load and hands it to the model unchanged. The 20 mV threshold is the specification's bound
on slicer offset. The executable model does the rest:

- AMI_GetWave passes the pad voltage through the front end (rx_pad, term and ctle), runs the
  eight slicers with the Alexander votes and the phase loop of the ring, and returns the
  slicer-input waveform and the recovered clock times.
- AMI_Init applies the same front end, without its offset, to every column of the impulse matrix
  and returns it for statistical use (Init_Returns_Impulse is True).
- AMI_Close frees the model's memory.

1.1 Front end
~~~~~~~~~~~~~

The front end from pad voltage to slicer input is

    H(s) = K (1 + s/ω_z) / ((1 + s/ω_p1)(1 + s/ω_p2)) · e^(−sτ),

plus a constant offset. It is solved as two first-order states (x1 = ω_p1/(s + ω_p1) u and
x2 = ω_p2/(s + ω_p2) x1) with the input taken as linear between samples, through the matrix
exponential of the state equations. For such an input the result is exact at any sample
interval. The delay τ is
solved the same way from the sample before each delayed instant. Before the first sample the
input is taken to have rested at its first value. ``model.ami.FrontEnd.respond`` is the same
calculation in Python, which the fit and the tests use.

One zero and two poles follow the circuit. The zero and the first pole come from the ctle's
source degeneration (the zero near 240 MHz, doc/notes/frontend.rst), and the second pole from its
output load with the eight slicers attached. The fit of Section 4 places them.

1.2 Slicers and phase loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicers and the phase loop are those of model/link.py with fa_sel and vc_hold low, written
again in C++ (doc/notes/model.rst, Sections 1.2 and 1.3). The ring advances from one of its eight
phase crossings to the next, and each slicer samples the slicer input at its crossing plus its
phase delay, by linear interpolation between the two neighbouring samples. The decision is
v > slicer offset. Each ring cycle's votes change the ring's frequency after the vote latency by
the vote terms, one for each up and dn vote and one for each slice whose vote changed, and move
vctrl on C1 by the bang-bang pump currents along the chosen band's curve.

The ring starts locked in frequency. vctrl starts where the band's curve, with the random-vote
offset r, gives 1 / (4 T (1 + r)), with T the host's bit time (1 / (2 T (1 + r)) at half rate,
Section 8), found by the same bisection as ``Params.vctrl_for``. The first ph0 crossing falls at
ring_start. The clock times are the data slicers' sampling instants less T/2, as IBIS-AMI
defines them (the host samples at each clock time plus T/2).

The model leaves out the acquisition loop (pfd, its pump and R, C2), the logic (lock detector,
band search and sequencer), random jitter and the temperature drift of the ring. The band is
fixed by the parameter writer, and a host's frequency offset is followed by the phase loop alone.

2. Parameters
-------------

Every Model_Specific parameter of Usage In is listed below. The defaults in okapi_rx.ami are
those of tt in the sign-off run of commit accc6fc (model parameters of the blocks bench, VCO
extracted, with the front end fitted as in Section 4).

================ ===== ================================================== ==============
Parameter        Unit  Source                                             tt
================ ===== ================================================== ==============
ctle_dc_gain     V/V   fit of victim_step to the pad step                 1.096
ctle_zero        Hz    fit                                                252 MHz
ctle_pole1       Hz    fit                                                544 MHz
ctle_pole2       Hz    fit                                                1.925 GHz
ctle_delay       s     fit                                                8.0 ps
ctle_offset      V     level_zero                                         0
data_rate        b/s   2e9, or 1e9 for the half rate (Section 8)          2e9
mux_delay        s     ``Params.half_rate_mux()`` (Section 8.3)           80 ps
phase_delays     s     phase_delays, ph0 to ph7                           310 ps each
slicer_offsets   V     slicer_offsets, ph0 to ph7                         0
clkbuf_delay     s     clkbuf_delay                                       277 ps
latency_ui       UI    latency_ui                                         18.08
vote_up          1     ``Params.vote_terms()``, up                        +0.701 %
vote_dn          1     ``Params.vote_terms()``, dn                        −0.866 %
vote_change      1     ``Params.vote_terms()``, change                    0
random_offset    1     random_offset                                      −0.083 %
pump_vote_up     A     pump_vote_up                                       1.006 µA
pump_vote_dn     A     pump_vote_dn                                       1.024 µA
c1               F     c1                                                 24.3 pF
vdd              V     vdd, the upper limit of vctrl                      1.2
vco_curve        V, Hz ``Params.curve(band)``, with f_scale                5 points
ring_start       s     first ph0 crossing                                 0
================ ===== ================================================== ==============

Tables (phase_delays, slicer_offsets and vco_curve) reach the model as their rows flattened,
as pyibis-ami sends them, and nested rows are read as well. The reserved parameters are
AMI_Version 7.0, Init_Returns_Impulse and GetWave_Exists (both True) and Ignore_Bits 32, the
settling bits of the lane. After AMI_Init and every AMI_GetWave, AMI_parameters_out holds vctrl
and ring_frequency, both of Usage Out.

AMI_Init returns 0, with a message that starts with ``okapi_rx: error:`` and names the fault, for
a garbled parameter string, a missing parameter, a value that is not a finite number or a list of
the wrong length. It does the same for values out of range (a DC gain, zero or pole that is not
positive, a delay outside 0 to 1 ns, vote steps beyond 10 %, a latency shorter than a ring cycle,
a curve that does not rise or does not reach the bit rate between 0 V and vdd, a data_rate other
than 2e9 or 1e9, a host bit time more than 1 % away from 1 / data_rate, a mux_delay outside 0 to
1 ns).
``model.ami.read_parameters`` makes the structural checks in Python, and ``model.ami.configurator``
refuses an .ami file that pyibis-ami reports errors or warnings for, or that lacks a parameter.

3. AMI_GetWave blocks
---------------------

The front end's states and a tail of its output (two UI and 64 samples) are kept from one call
to the next. The phase loop stops at the first sampling instant whose two neighbouring samples
have not arrived, and goes on from there in the next call. Any split of the same waveform into
calls therefore gives the same output and the same clock times.

A host sizes clock_times by the block, and pyibis-ami keeps bits_per_call + 8 entries a call and
returns no more than one a bit in all. The model writes at most one clock time a bit of the block,
holds any surplus for the next call, and ends the list with −1. ``model.ami.get_wave`` hands
pyibis-ami one block a call (64 bits by default) and reads each call's list up to its −1.

4. Parameters from the bit-by-bit model
---------------------------------------

The model's parameters hold the front end only as the step responses at the slicer input
(victim_step and aggressor_step), which include the channel. The AMI model needs the front end
alone, so benches/blocks/pulse.py ``measure_pad`` runs the same transmitters, channel and
stimulus into the IBIS file's load (200 fF and 50 Ω per side, ideal elements, so no corner bears
on it) and takes the pad steps exactly as ``measure`` takes the slicer-input steps.
``model.ami.fit_front_end`` then fits K, ω_z, ω_p1, ω_p2 and τ by least squares, so that the
front end applied to the pad's victim step gives victim_step over its first 12 ns. It refuses a fit
that leaves more than 1 % of the step rms, and reports how far the front end applied to the pad's
aggressor step falls from aggressor_step. ``model.ami.parameters`` turns a Params and its fitted
front end into the values of Section 2, and ``model.ami.parameter_string`` writes them as the
string that a host sends, reading it back first.

5. Comparison with the bit-by-bit model
---------------------------------------

``model.ami.agreement`` runs both models on the lane's 200 bits (okapi.lane.bits(), seeds 0x5A
and 0x13) from the same start. The band is the VCO bench's band, the data is delayed as
``compare.lane_figures`` delays it for a start phase of 0 (sampling at the eye centre), and the
ring's ph0 crosses at t = 0. The bit-by-bit model runs ``compare.lane_figures`` on the Params.
The AMI model is loaded, initialised and run through pyibis-ami (AMIParamConfigurator,
AMIModelInitializer and AMIModel). Its input is the pad voltage on a grid of T/64, the same victim
and aggressor bits summed on the pad steps, so the crosstalk reaches it at the pads as a host
would add it. Both eyes and margins are measured as lane_figures measures them
(okapi.measure find_eye and sampling_track over 127 bits after 32), the AMI's instants being its
clock times plus T/2. The errors are ``|AMI − model| / model`` in percent.

The blocks bench (benches/okapi_bench.py, ``run_blocks``) runs the comparison right after it has
made the model's parameters, and prints the figures below at every corner. If the comparison
fails, the bench prints the traceback, goes on with the model cases and exits non-zero with
``ami`` among its failed benches.

=============================== ==========================================================
Figure                          Meaning
=============================== ==========================================================
ami_eye_error_pct               eye height, AMI against the bit-by-bit model
ami_margin_error_pct            sampling margin, AMI against the bit-by-bit model
ami_eye_height_mv               the AMI model's slicer-input eye height
ami_sampling_margin_ui          the AMI model's sampling margin
ami_model_eye_height_mv         the bit-by-bit model's, from the same start
ami_model_sampling_margin_ui    the bit-by-bit model's, from the same start
ami_ctle_*                      fitted DC gain (dB), zero and poles (GHz) and delay (ps)
ami_fit_rms_mv                  victim residual of the fit
ami_fit_aggressor_rms_mv        aggressor step against the fitted front end
cpu_ami_s                       CPU seconds of the comparison, ngspice included
=============================== ==========================================================

6. Results
----------

The comparison was run by hand at each corner on the saved model parameters of the sign-off run
of commit accc6fc (the blocks bench's model_params.json, VCO extracted), calling
``okapi_bench.ami_agreement`` with a hand-run corner, so the pad steps came from ngspice in that
run. The blocks bench itself and the sign-off were not run. The figures are listed below. Both
models are driven by front ends taken from the schematic (rx_pad, term, ctle) and the VCO's
extraction, through the model parameters.

=============================== ========== ========== ==========
Figure                          tt         ss_hot     ff_cold
=============================== ========== ========== ==========
ami_eye_height_mv               713.7      771.0      661.8
ami_model_eye_height_mv         712.9      771.5      659.7
ami_eye_error_pct               0.11       0.06       0.32
ami_sampling_margin_ui          0.375      0.418      0.364
ami_model_sampling_margin_ui    0.359      0.422      0.355
ami_margin_error_pct            4.6        1.1        2.6
ami_ctle_dc_gain_db             0.80       1.26       0.52
ami_ctle_zero_ghz               0.252      0.208      0.324
ami_ctle_pole1_ghz              0.544      0.418      0.766
ami_ctle_pole2_ghz              1.925      1.770      1.913
ami_ctle_delay_ps               8.0        11.0       6.1
ami_fit_rms_mv                  0.54       1.09       0.57
ami_fit_aggressor_rms_mv        0.94       1.36       0.88
cpu_ami_s                       7.8        5.4        4.5
=============================== ========== ========== ==========

Both errors lie well inside the specification's 20 % at every corner. Starts of −0.1, +0.05
and +0.1 UI in the same hand run gave eye errors of 0.06 to 0.32 % and margin errors of 0.7 to
5.3 %. The eye heights agree
to better than 0.4 %. The margins differ by up to 0.017 UI because the fit's residual of about
1 mV moves a few votes, and the bang-bang loop then takes another path. When the Params' steps
are replaced by the fitted front end applied to the pad steps, the two models give the same
margin to 1e-4 UI and the same dither at tt from starts of −0.2, 0 and +0.2 UI (scratch script,
not kept).

7. Comparison with the transistor lane
--------------------------------------

The figures of Section 5 compare the AMI model with the bit-by-bit model that it copies. The
front end is fitted to the Params' own victim step, and okapi_rx.cpp carries the ring loop, vote
split and start of model/link.py. Those figures therefore measure the AMI port and the fit, and
an error that both models share passes them. The lane bench ties the AMI model to the
transistors as well. The figures that each bench prints are listed below.

=============================== ====== ========================================= ================
Figures                         Bench  AMI model against                          Row
=============================== ====== ========================================= ================
ami_eye_error_pct,              blocks bit-by-bit model, same Params, start at    ami_eye_agrees,
ami_margin_error_pct                   the eye centre, blocks bench's band        ami_margin_agrees
ami_lane_eye_error_pct,         lane   transistor lane (schematic, VCO            none, for
ami_lane_margin_error_pct              extracted), from the lane's own start      information
=============================== ====== ========================================= ================

The lane bench (benches/okapi_bench.py ``run_lane``) runs ``pulse.measure_pad`` beside its block
runs. It costs one ngspice run of ideal elements and the channel (0.54 CPU s at tt). After the
transient and the bit-by-bit model's comparison, ``model.ami.lane_agreement`` fits the front end
to the lane's model_params.json, as Section 4 describes, and runs the AMI model on the lane's
200 bits with the lane's seeds. It starts from the lane's band and sampling phase
(start_band and start_phase_ui), exactly as ``model_agreement`` runs the bit-by-bit model, and
measures the eye and margin as Section 5 does. The errors are ``|AMI − lane| / lane`` in percent
of the lane's eye_height_mv and sampling_margin_ui. If the pad run or the comparison fails, the
bench prints the traceback after the lane's and the model's figures and exits non-zero with
``ami_lane`` among its failures.

=============================== ==========================================================
Figure                          Meaning
=============================== ==========================================================
ami_lane_eye_height_mv          the AMI model's slicer-input eye height from the lane's start
ami_lane_sampling_margin_ui     the AMI model's sampling margin from the lane's start
ami_lane_eye_error_pct          eye height, AMI against the transistor lane
ami_lane_margin_error_pct       sampling margin, AMI against the transistor lane
ami_lane_fit_rms_mv             victim residual of the front end's fit
cpu_pulse_pad_s                 CPU seconds of the pad run
wall_ami_lane_s                 wall seconds of the comparison (cpu_ami_lane_s books ngspice
                                runs only, so it reads 0)
=============================== ==========================================================

The figures below come from ``signoff sim signoff/okapi.toml lane --corner C --out
build/ami-lane-C`` on the tree of commit e550e64, the lane on the schematic with the VCO
extracted and both models on that run's model_params.json. The lane's figures and the
bit-by-bit model's (model_*) from the same runs are listed beside them.

=============================== ========== ========== ==========
Figure                          tt         ss_hot     ff_cold
=============================== ========== ========== ==========
eye_height_mv (lane)            690.0      721.4      650.9
model_eye_height_mv             712.9      771.5      659.7
ami_lane_eye_height_mv          713.7      771.0      661.8
model_eye_error_pct             3.32       6.96       1.35
ami_lane_eye_error_pct          3.44       6.88       1.67
sampling_margin_ui (lane)       0.368      0.393      0.341
model_sampling_margin_ui        0.430      0.440      0.399
ami_lane_sampling_margin_ui     0.431      0.431      0.396
model_margin_error_pct          16.9       12.1       17.3
ami_lane_margin_error_pct       17.0       9.8        16.3
ami_lane_fit_rms_mv             0.54       1.09       0.57
start_phase_ui                  −0.007     −0.027     −0.002
=============================== ========== ========== ==========

Every corner checked 127 bits with no error on the lane. The AMI model follows the bit-by-bit
model from the same start to within 2.1 mV of eye height and 0.009 UI of margin, so its errors
against the lane are close to the model's: 1.7 to 6.9 % on eye height and 9.8 to 17.0 % on
margin. At bit 32 the bit-by-bit model samples within 0.004 UI of the eye centre, while the lane
samples 0.082, 0.029 and 0.112 UI late at tt, ss_hot and ff_cold (phase_error_bit32_ui). That
offset sets most of the margin error, and neither model carries it. The models' eye is the higher at
every corner, which was not looked into here. The pad run took 0.54, 0.48 and 0.48 CPU s and the
comparison about 0.9 s of wall time. The ss_hot and ff_cold runs were made side by side on a
shared machine, so the pad run waited up to 67 s for an ngspice slot.

8. Half rate
------------

The slice also receives 1 Gb/s, in the half-rate mode that model/link.py gained in commit
c56312a. The ring then still runs at 500 MHz on the same band, so a ring cycle spans two data UI
instead of four. The AMI model carries the bit-by-bit model's half rate, written again in C++.

8.1 Rate parameter
~~~~~~~~~~~~~~~~~~

Two Model_Specific parameters of Usage In select the rate, as listed below.

============= ===== ================ ========= ================================================
Parameter     Unit  Format           Default   Meaning
============= ===== ================ ========= ================================================
data_rate     b/s   List 2e9 1e9     2e9       the data rate, full or half
mux_delay     s     Range 0 to 1 ns  80 ps     delay of the bbpd's input multiplexer, added to
                                               the vote latency at half rate
============= ===== ================ ========= ================================================

pyibis-ami's configurator offers only the two rates and refuses a mux_delay outside its range.
AMI_Init checks both again, since a host may send the string without the configurator. It also
refuses a host bit time more than 1 % away from 1 / data_rate, and names both in its message.
At 2e9 the model reads mux_delay but does not use it. Its outputs at 2e9 are the same, bit for
bit, as those of the source before these parameters. That was checked by hand against a build
of the earlier source, on the lane's bits with the tests' synthetic parameters from starts of
−0.3, 0 and +0.3 UI, and in the agreement run of Section 8.5.

8.2 Sampling and votes
~~~~~~~~~~~~~~~~~~~~~~

At half rate the slicers on ph0 and ph4 sample the data, and those on ph2 and ph6 the edges
between the data samples. The slicers on the odd phases are not used. The slice that ends on a
data sample votes with the edge sample just before it, by the same Alexander rule as at full
rate. Each vote counts two legs, so an up or dn vote adds 2 to its count and a vote change adds
2 changes. Each active bbpd slice drives its own proportional leg and pump cell and those of the
idle slice beside it. The votes are collected for each ring cycle and close at ph0, as at full
rate.

The vote latency is latency_ui times the full-rate UI (a quarter of the ring period, 500 ps),
plus clkbuf_delay, plus mux_delay. The phase delays, slicer offsets, vote terms, pump currents,
c1 and the VCO curve are the full-rate figures. The clock times are the data samples less T/2
with T = 1 ns, so the model returns one clock time a nanosecond.

8.3 Multiplexer estimate
~~~~~~~~~~~~~~~~~~~~~~~~

The bbpd's input multiplexer has not been simulated. Until a bench measures it, model/params.py
takes it as a transmission-gate 2:1 multiplexer and the inverter that restores its output, two
gate delays of about 40 ps each, so 80 ps at every corner (MUX_DELAY_ESTIMATE).
``model.ami.parameters`` writes ``Params.half_rate_mux()``, which is the Params' mux_delay once
it is measured and the estimate until then. At tt on tests/cases/nominal_params.json the 80 ps
move the vote switch 0.04 of a ring cycle later, across the ph2 crossing into the next eighth.

8.4 Comparison
~~~~~~~~~~~~~~

``model.ami.lane_wave``, ``lane_figures`` and ``agreement`` take half_rate. At half rate they use
the data's UI of 1 ns (``compare.data_ui``), the eye centre and launch delay at that UI, and a
host grid of T/64. ``agreement(..., half_rate=True)`` returns the figures below, so that a bench
can print both rates side by side. The front end's fit is the same at either rate and is not
repeated. ``lane_agreement`` runs at full rate only, and the blocks bench prints only the
full-rate figures.

================================== =======================================================
Figure                             Meaning
================================== =======================================================
half_ami_eye_error_pct             eye height at 1 Gb/s, AMI against the bit-by-bit model
half_ami_margin_error_pct          sampling margin at 1 Gb/s, AMI against the model
half_ami_eye_height_mv             the AMI model's slicer-input eye height at 1 Gb/s
half_ami_sampling_margin_ui        the AMI model's sampling margin, in UI of 1 ns
half_ami_model_eye_height_mv       the bit-by-bit model's, from the same start
half_ami_model_sampling_margin_ui  the bit-by-bit model's, from the same start
================================== =======================================================

8.5 Results
~~~~~~~~~~~

The comparison was run by hand at tt on the tree of commit 24fb686, with
tests/cases/nominal_params.json (band 8) and the pad steps from ngspice (``pulse.measure_pad``).
Those parameters hold no measured mux_delay, so the estimate of 80 ps stood in. The start was
the eye centre. The blocks bench and the sign-off were not run. The figures of both rates from
that run are listed below, each margin in the UI of its own rate.

============================== ========== ==========
Figure                         2 Gb/s     1 Gb/s
============================== ========== ==========
AMI eye height (mV)            713.7      694.6
model eye height (mV)          712.9      696.3
eye error (%)                  0.11       0.24
AMI sampling margin (UI)       0.382      0.412
model sampling margin (UI)     0.354      0.415
margin error (%)               7.7        0.59
CPU of the comparison (s)      1.2        1.2
============================== ========== ==========

Starts of −0.1, +0.05 and +0.1 UI at half rate in the same run gave eye errors of 0.23 to
0.24 % and margin errors of 0.61 to 0.93 %. The full-rate margins differ from the tt column of
Section 6 (0.375 and 0.359 UI there), which was run on the parameters of the sign-off run of
commit accc6fc on an earlier tree. That difference was not looked into. With a front end that
matches the Params' steps exactly, as in tests/test_ami.py, the two models sample at the same
instants to 0.1 ps at half rate, for mux_delay of 0, 80 ps and 0.6 ns.

9. Tests
--------

tests/test_ami.py builds the model when it is missing or older than its source, and checks the
cases below. Its inputs are in tests/cases/ami/.

================================================ =============================================
Case                                             Known answer
================================================ =============================================
writer and reader                                every value read back as written
tests/cases/ami/parameters.txt                   same values in Python and C++, ring at
                                                 500 MHz / 1.01 on its two-point curve
writer at half rate, mux_delay of 55 ps          data_rate 1e9 and mux_delay 55 ps
ten garbled or incomplete strings                refused by read_parameters and AMI_Init,
                                                 each naming the fault, a missing data_rate
                                                 and a mux_delay of 80ps among them
values out of range                              negative gain, short curve, short latency,
                                                 data_rate 3e9 and 1.5e9, mux_delay 2 ns and
                                                 −1 ps
bit times against data_rate                      1 and 1.005 ns taken at 1e9 with the ring at
                                                 1 / (2 T · 1.01), and 1.02 ns, 500 ps at 1e9
                                                 and 1 ns, 490 ps at 2e9 refused
okapi_rx.ami's rate parameters                   List 2e9 1e9 and Range 0 to 1 ns, with 3e9,
                                                 2 ns and the half rate at 500 ps refused
                                                 through pyibis-ami
okapi_rx.ami                                     declares exactly the writer's parameters
garbled.ami, okapi_rx.ami without ctle_zero      refused, naming the file or the parameter
okapi_rx.ibs                                     read by pyibis-ami with no warning, C_comp and
                                                 50 Ω as measure_pad loads the channel
step into the front end                          closed-form step response, Python and C++
AMI_Init on a unit impulse                       FrontEnd's impulse response, area K
fit of a known front end                         K, zero and poles to 1 %, delay to 0.5 ps
one call against blocks of 64 and 37 bits        equal output and clock times
flat gain of 2 on 800 mVppd with 30 ps edges     eye of 1600 mV, margin above 0.35 UI
the same at half rate                            eye of 1600 mV, width above 0.95 UI, margin
                                                 above 0.4 UI, clock times 1 ns ± 5 % apart
                                                 and 1 ns ± 0.2 % on average
starts of −0.3, 0 and +0.3 UI at both rates      margin, phase at bit 32 and dither of the
                                                 bit-by-bit model, pulled toward the centre
mux_delay of 0, 80 ps and 0.6 ns at half rate    sampling instants of the bit-by-bit model to
                                                 0.1 ps
mux_delay of 0 and 0.6 ns at full rate           the same output and clock times
half-rate agreement                              the six ``half_`` figures, errors below 0.1 % and
                                                 1 %, eye above the full rate's
errors from 90 and 100, both orders              10 % and 11.1 %, the model as reference
blocks bench with a working and a failing run    figures printed, failure listed as ami
pad steps of the channel (ngspice)               1.6 V · 100 / 208 at DC
lane errors from 90, 100 and 200, both orders    10 %, 11.1 % and 100 %, the lane as reference
lane figures lacking or garbled                  no eye or margin, a NaN eye or a negative
                                                 margin, each refused
lane comparison through a stand-in               the lane's seeds, band and start phase, 32
                                                 and 127 bits, errors of 25 and 50 %
lane comparison on the model's own figures       eye within 0.1 %, margin within 1 %, from a
                                                 start of +0.1 UI
no pad responses                                 refused
lane bench, good pad steps                       ami_lane figures printed, the pad run beside
                                                 the block runs
lane bench, failed pad run or NaN pad steps      ami_lane listed as failed, the lane's figures
                                                 still printed
================================================ =============================================
