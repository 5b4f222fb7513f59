Logic bench: okapi_logic around the model
==========================================

1. Design
---------

The logic bench closes the loops of ``okapi_logic`` around the bit-by-bit model of model/. It is
a cocotb 2.1 testbench on Icarus 13 with a time scale of 1 ns / 1 ps. The logic drives the
model's controls, and the model answers with the rx_clk cycle and the 16 data decisions that the
logic's word capture, lock detector, band search and PRBS7 checker then see. Every case checks
itself against the limits of the specification and the sequence of architecture.md Section 5,
and writes its figures to a JSON results file.

``benches/logic.py`` builds the logic from ``tests/rtl/rtl_files.txt``, runs each case in a
simulator of its own, and then runs the reset test ``tests/rtl/reset.sh``. The test modules are
under tests/logic/:

================ ==================================================================
File             Contents
================ ==================================================================
harness.py       clocks, model stepping, rx_clk and rx_data, register bus, trace
scenario.py      parameter edits (dead phase loop, scaled VCO table), band position
test_cases.py    the cases of Section 3
================ ==================================================================

2. Harness
----------

2.1 Clocks and words
~~~~~~~~~~~~~~~~~~~~

ref_clk is a cocotb Clock of 8 ns, started high at t = 0 with the simulator's own clock
implementation, so its edges cost no Python. The model takes its reference edges at k × 8 ns
from its own time zero, and a model is only ever started on a rising ref_clk edge.

The model is stepped once per rx_clk cycle. Before each step the harness hands it the logic's
vco_en, div_rst, band, fa_sel, vc_hold and half_rate, and gets back a word of 16 decisions, its cycle
length T and the time of the rising edge that ends the cycle. The harness then drives the cycle
as below, with t0 the end of the previous cycle.

============= ===================================
Time          Action
============= ===================================
t0            rx_clk rises
t0 + T/4      rx_data = bits[7:0]
t0 + T/2      rx_clk falls (the logic takes bits[7:0])
t0 + 3T/4     rx_data = bits[15:8]
t0 + T        next rising edge (the logic takes bits[15:8])
============= ===================================

Every edge is rounded to 1 ps from the model's own absolute time, never from the previous edge,
so no rounding error accumulates over the 250 000 words of the 2 ms case. The first word after
a stop has no rising edge at its start, because the divider's first edge is the one that ends
it. While the VCO is stopped the model returns no period, rx_clk stays low and each step
advances one ref_clk period. A cycle costs four awaits, and rx_clk and rx_data are written
without delay.

2.2 Register bus and outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The register bus is driven only at points at least 1 ns away from a ref_clk edge. A write sets
reg_write, reg_addr and reg_wdata, is taken by the next rising ref_clk edge, and is released
before the edge after it. The edge that took the write is the time of the command (enable, idle
entry, idle exit). Between writes the harness reads STATUS, ERRORS, FA_RETURNS and COUNT_DIFF in
turn on reg_rdata, one every fourth bus point. A fall of ERRORS marks a fresh checker sync, and
the count before it is kept, so the bench sums the checker's errors over every sync.

The eight outputs are followed by value-change watchers, which also keep the time of every
change, so the cases read ready, cal_fail and fa_sel edges at the exact simulation time. An
unknown value on any output or on reg_rdata fails the case.

2.3 Own checker and trace
~~~~~~~~~~~~~~~~~~~~~~~~~

The harness counts the mispredicted bits of every word it drives with the logic's own rule
(b[n] = b[n−7] ⊕ b[n−6], a line error counting three). At half rate it checks the eight data bits
of each word, bits 0, 2, 4 and 6 of each byte, as the logic does. This count must agree with the
logic's ERRORS after ready, so a checker that does not count is caught too.

Each case keeps a trace for plots, one row every 0.1 µs (1 µs in the 2 ms case): time, state,
band, fa_sel, the model's vctrl and sampling phase, and COUNT_DIFF. It is written beside the
results as ``<case>_trace.csv``.

3. Cases
--------

Every case is bounded by a count of model steps, and a case that does not reach its point
within the count fails. The data is PRBS7 at 2 Gb/s, and at 1 Gb/s in the half-rate cases of
doc/notes/half_rate.rst, Section 2, which follow ssc_track. ``start_ui`` is the model's placement of the
data relative to the phase at which the PLL leaves the ring. The cases, their runs and their pass
rules are listed below.

============= ================================================= ==========================================
Case          Runs                                              Pass rule
============= ================================================= ==========================================
cold_lock     five cold starts, start_ui +0.4, +0.3, +0.5,      each reaches ready within 150 µs of
              −0.3, −0.4                                        enable, no checker error and no ready
                                                                drop for 10 µs after, sampling phase
                                                                within ±0.25 UI of the eye centre then
wake          one cold lock, then eight idle and wake cycles,   each wake within 25 µs of the idle exit,
              idle 625 + k · 256 ref_clk cycles (k = 0..7),     no error and no ready drop for 2 µs
              start_ui +0.5                                     after ready, phase within ±0.25 UI
drift_wake    search and lock at −40 °C, idle, wake at 105 °C,  each wake within 25 µs
              and the reverse
ppm_jitter    +1000 ppm, 0.2 UIpp sinusoidal jitter at 1 MHz,   no return to acquisition, 2000 µs run
              2000 µs from ready                                after ready, no checker error (logic and
                                                                harness)
ssc_cold_lock as cold_lock with ssc_en, on data with a          as cold_lock
              down-spread of 0 to −5000 ppm at 33 kHz and the
              jitter of ppm_jitter; eight starts, each 1/8 of
              the spread's period further into it
ssc_wake      as wake with ssc_en on the same data, the eight   as wake, with no error for 10 µs
              idle exits 1/8 of the spread's period apart
ssc_track     with ssc_en on the same data, 1000 µs from        no return and no checker error (logic
              ready, then 242 µs with the data 300 ppm slow     and harness) in the first two runs, a
              as well; then a cold lock without ssc_en          window of −5 counts or below in the
                                                                first, a return within 4 periods of the
                                                                spread without ssc_en
band_target   VCO table scaled so that 500 MHz lies 0.2 %       the search ends without cal_fail on band
              above, and then 0.2 % below, band k = 5, 8 and    k, the nearest at vc_mid, and its
              11 at vc_mid; search only                         position lies in 0.3 to 0.7
corrupt_wake  a wake with the first 2 µs after the idle exit    ready after the span's end plus 64 bits,
              corrupted, and a wake with 2 µs corrupted from    no error for 2 µs after ready
              the lock (fa_sel falling)
cal_fail      VCO tables 10 % below (slow) and above (fast)     cal_fail within 2048 ref_clk cycles of
              500 MHz at every band                             enable, no ready, FAIL held, cleared by
                                                                clearing enable
reset         tests/rtl/reset.sh                                exit 0 and a ``reset_x_bits = N`` line
============= ================================================= ==========================================

Corruption inverts each bit of a word with probability one half, drawn from a fixed seed, on the
way from the model to the logic. The second corrupt_wake run places the span where the checker is
restarted, so a stale sync kept from before idle would raise ready inside it.

The phase check of cold_lock and wake is what fails a dead phase loop (Section 7) when the model's
eye is wide enough to pass data sampled 0.3 to 0.5 UI from its centre.

4. Runner and figures
---------------------

The runner is called as
``python3 benches/logic.py [--params FILE] [--cases a,b] [--out DIR] [--dead-phase-loop]
[--ppm-span-us US] [--ssc-span-us US]``. The parameters default to tests/cases/nominal_params.json and the output
folder to $SIGNOFF_DIR, or build/logic without it. It prints the lines below. It exits non-zero
only when the logic does not build or the parameter file is missing. A case whose simulator
crashes, whose results file is missing or garbled, or that cocotb reports failed, counts as a
failure.

=================== ==============================================================
Line                Meaning
=================== ==============================================================
failures = N        cases that failed, crashed or left no results
cases = N           cases run, the reset test included
reset_x_bits = N    unknown output bits after reset; no line when the test could not run
cpu_<case>_s = X    CPU seconds of one case, simulator included
cpu_logic_s = X     CPU seconds of the whole bench
=================== ==============================================================

``benches/blocks/cdr.py`` runs the same runner for the blocks bench. ``measure(corner, params)``
runs cold_lock, wake, drift_wake, ppm_jitter, ssc_cold_lock, ssc_wake, ssc_track,
half_cold_lock, half_wake, rate_change and half_ppm_jitter on a parameter set, each in a runner
of its own and all at once, and returns the figures below. It
raises when a case leaves one out. ``lock_state(corner, params)`` runs cold_lock
alone and returns the band, the model's vctrl and its sampling phase at ready of the first run
(start_ui +0.4), from which the transistor lane starts.

======================= =============== =================================================
Figure                  Case            Definition
======================= =============== =================================================
cold_lock_us            cold_lock       worst enable-to-ready time of the five runs
wake_lock_us            wake            worst idle-exit-to-ready time of the eight phases
drift_wake_us           drift_wake      worse wake time of the two directions
fa_returns              ppm_jitter      FA_RETURNS increments or fa_sel rises after ready
fa_run_us               ppm_jitter      time simulated after ready
ppm_checker_errors      ppm_jitter      logic checker errors from ready to the end
ssc_cold_lock_us        ssc_cold_lock   worst enable-to-ready time of the eight runs
ssc_wake_lock_us        ssc_wake        worst idle-exit-to-ready time of the eight exits
ssc_fa_returns          ssc_track       as fa_returns, in the first run
ssc_run_us              ssc_track       time simulated after ready, in the first run
ssc_checker_errors      ssc_track       as ppm_checker_errors, in the first run
ssc_count_diff_low      ssc_track       lowest COUNT_DIFF read in the first run
half_cold_lock_us       half_cold_lock  as cold_lock_us, at 1 Gb/s
half_wake_lock_us       half_wake       as wake_lock_us, at 1 Gb/s
rate_change_us          rate_change     worse idle-exit-to-ready time of the two changes
half_fa_returns         half_ppm_jitter as fa_returns, at 1 Gb/s
half_fa_run_us          half_ppm_jitter as fa_run_us, at 1 Gb/s
half_ppm_checker_errors half_ppm_jitter as ppm_checker_errors, at 1 Gb/s
======================= =============== =================================================

The half-rate cases also hand on what they assume and two figures for information:
half_dither_uipp and cold_lock_dither_uipp (worst peak-to-peak sampling phase over the second half
of the 10 µs after ready, at each rate in its own UI), half_phase_error_peak_ui (largest distance
of a data sample from the eye centre over the 2000 µs of half_ppm_jitter), half_rj_rms_ps,
half_noise_mv_rms, half_mux_delay_ps and half_mux_delay_estimated (1 while the multiplexer's
delay is the model's estimate).

A figure is left out when one of its runs never reached ready, and cold_lock_us also when
errors followed ready.

``python3 benches/blocks/cdr.py --write-params FILE --corner tt`` measures the blocks at a
corner as the blocks bench does and writes the model's parameter file, marked as generated and
naming that command. tests/cases/nominal_params.json is made this way.

5. CPU time
-----------

The CPU time of each case on the nominal parameters is given below, simulator and model included,
from the run of Section 6. The machine was shared with other simulations (a blocks bench and the
logic's flow ran beside it), and an earlier run of the eight cases then in the bench under
heavier load took 168 s. In the phase loop a step splits roughly into thirds between the model,
Icarus and cocotb with the harness. A step in the PLL costs the model about three times more,
because the loop filter is advanced at every ring phase.

============= ======== ======== =============
Case          Steps    CPU (s)  Per step (µs)
============= ======== ======== =============
cold_lock     28 800   8.0      278
wake          39 746   10.8     272
drift_wake    15 830   6.6      417
ppm_jitter    254 757  53.5     210
ssc_cold_lock 47 043   11.8     251
ssc_wake      67 954   10.6     156
ssc_track     170 656  35.2     206
band_target   10 278   3.7      360
corrupt_wake  12 178   4.2      345
cal_fail      4 376    2.6      594
reset                  0.4
whole bench            147.5
============= ======== ======== =============

In the clean-clone run of commit d18fdcd the whole bench of sixteen cases took 180.6 CPU s
against its budget of 180, of which the half-rate cases took 6.0 (half_cold_lock), 6.5
(half_wake), 2.7 (rate_change), 46.3 (half_ppm_jitter) and 3.2 s (rate_write_in_lock).

benches/blocks/cdr.py's measure() runs cold_lock, wake, drift_wake, ppm_jitter and the three
spread-spectrum cases, and since the half-rate mode also half_cold_lock, half_wake, rate_change
and half_ppm_jitter. In the hand run ``signoff sim signoff/okapi.toml blocks --corner tt`` they
took 120 CPU seconds and 44 s of wall time side by side.

Icarus alone spends about 100 µs on each ref_clk cycle of okapi_logic with rx_clk stopped, most
of it in the automatic gray_to_binary functions of count_crossing.sv and lock_detect.sv and in
the loops of prbs_checker.sv. Written as shifts and $countones in a scratch copy, the same
200 µs of both clocks with random data took 3.0 s of CPU instead of 6.5 s.

6. Results on the nominal parameters
------------------------------------

The figures below come from the model with the logic in Icarus, on tests/cases/nominal_params.json
(the tt parameters of Section 10), in the hand run ``python3 benches/logic.py --out
build/cocotb/ssc``. Every case passed, so the run printed ``failures = 0``, ``cases = 11`` and
``reset_x_bits = 0``.

============= =========================================================== ======
Case          Figures                                                     Result
============= =========================================================== ======
cold_lock     cold_lock_us = 35.08 (runs 35.04 to 35.08), band 8, vctrl   pass
              0.6016 V and phase −0.017 UI at ready, no error for 10 µs
wake          wake_lock_us = 20.54 (phases 20.51 to 20.54)                pass
drift_wake    drift_wake_us = 20.54 (−40 to 105 °C, 20.51 the other way), pass
              band 8 at both extremes
ppm_jitter    fa_returns = 0, fa_run_us = 2000.3, ppm_checker_errors = 0, pass
              harness errors 0
ssc_cold_lock ssc_cold_lock_us = 36.08 (runs 36.04 to 36.08)              pass
ssc_wake      ssc_wake_lock_us = 21.55 (exits 21.51 to 21.55)             pass
ssc_track     ssc_fa_returns = 0, ssc_run_us = 1000.3,                    pass
              ssc_checker_errors = 0, lowest window −8 counts; no return
              and no error 300 ppm slow; a return without ssc_en
band_target   band k chosen in all six runs, positions 0.489 to 0.503     pass
corrupt_wake  20.51 µs with the exit corrupted, 22.49 µs with the lock    pass
              corrupted (ready 88 ns after the span's end)
cal_fail      cal_fail after 1404 (slow) and 1692 (fast) ref_clk cycles   pass
reset         reset_x_bits = 0                                            pass
============= =========================================================== ======

The wake time does not move with the idle exit's place in the reference window (20.51 to
20.54 µs over the eight phases), because every wake starts its lock window at the end of PLL
settling. Ready comes 35.0 µs after enable and 20.5 µs after the idle exit, close to the
sequence's own 4380 and 2560 ref_clk cycles, so phase acquisition and checker sync add less than
0.1 µs. The spread-spectrum cases add the 1 µs settle of their second checker restart
(doc/notes/ssc.rst).

7. Dead phase loop
------------------

With ``--dead-phase-loop`` the model runs with up_step = dn_step = 0, no random-vote offset and no
integral pump, so the ring stays where the PLL left it. The hand run ``python3 benches/logic.py
--dead-phase-loop --cases cold_lock,wake,ppm_jitter --out build/cocotb/dead_nominal`` on the
nominal parameters failed all three cases, as listed below.

============= ==================================================================================
Case          Outcome with the vote gain at zero
============= ==================================================================================
cold_lock     starts +0.3 and +0.4 UI: ready, then 1879 and 1883 checker errors in 10 µs and the
              phase 0.39 and 0.29 UI from the centre; cold_lock_us is left out
wake          ready in 21.1 to 21.2 µs, then up to 6 checker errors and the phase 0.39 UI from
              the centre at every phase
ppm_jitter    fa_returns = 0 and fa_run_us = 2000.3, but ppm_checker_errors = 65535 (ERRORS
              saturated; the harness counted 97 602)
============= ==================================================================================

Without the phase loop the ring runs about 13 ppm off the data after the handover, so the phase
walks slowly. Starts −0.3 and −0.4 UI walk towards the centre and pass, and the starts on the
other side fail. The five starts of cold_lock cover both sides for this reason. In the
+1000 ppm case the ring stays at the reference, the windows read 0 or −1 counts and the detector
never returns to acquisition, so only the checker shows the dead loop. With a live loop the same
windows read 2 or 3 counts, which the hysteresis holds.

The logic's ERRORS counts from its fresh sync, a few cycles before ready, and the harness counts
from ready, so errors in that gap appear in the first count only (wake: 3 or 6 against 0).

``tests/test_logic_runner.py`` runs the same three cases and ssc_track with ``--ppm-span-us
200 --ssc-span-us 100``, and requires ``failures = 4`` and both checker counts above zero (about
80 CPU seconds). In the hand run ``python3 benches/logic.py --dead-phase-loop --cases ssc_track
--ssc-span-us 100 --out build/try/dead`` the ring stayed at the reference, the windows read
0 counts, the checker counted 5785 errors in the first 100 µs and 13 962 in the run 300 ppm
slow, and without ssc_en no return came.

8. Planted search fault
-----------------------

tests/faults/logic_search_floor.patch reverses the comparison of the fifth search step. Applied to
a copy of the tree, the whole runner on the nominal parameters printed ``failures = 1``, and
band_target was the failing case. Every one of the six
searches ends on band k + 1 instead of band k, so all six nearest-band checks fail. The positions
of band k + 1 are 0.318 to 0.347, inside 0.3 to 0.7, so the position rule alone does not see the
fault with this VCO (Section 9).

9. Failures met
---------------

The failures below were met while the bench was built. Each gives the cause and the fix.

1. Every await cost 4 to 6 times more once ref_clk ran. cocotb's Clock takes its Python
   implementation unless inertial writes are trusted. The clock now uses the simulator's own
   implementation (impl "gpi"), and rx_clk and rx_data are written without delay.
2. Running the case ``wake`` also ran drift_wake and corrupt_wake, because the runner's testcase
   names match as regular-expression suffixes. Each case is now selected by its full name.
3. Register writes were never taken during idle. After the VCO stops, the model's steps advance
   8 ns from the last rx_clk edge, and the bus point in the middle of the step could fall within
   1 ns of every ref_clk edge. The bus point is now the next ref_clk falling edge inside the step.
4. The first word after a stop drew a rising edge at its start, one edge more than the model's
   divider gives. That edge is now left out.
5. A parameter file saved before a change of the model's vote equations loaded without complaint
   and gave checker errors after ready. Parameter files are now written just before the runs
   that use them.
6. On parameters with an ideal front end (eye almost 1 UI wide) the dead phase loop passed
   cold_lock and wake, because data 0.3 to 0.4 UI from the centre still sampled without error.
   The cases now also require the sampling phase within ±0.25 UI after ready, and wake starts
   its data at +0.5 UI.
7. On the nominal VCO the bands are 4.1 % apart and the fine range spans 28 % of f_mid, so one
   band off moves the position by only 0.15. The planted search fault then passed band_target's
   position rule (0.32 to 0.35). The case now also requires the nearest band, which is the rule
   of the search's fifth step.
8. The phase-loop run of benches/blocks/phase_loop.py raised at tt ("after the up votes the
   quiet ring is +0.772% from f0, against a step of +0.292%"), so the nominal parameters take
   the static vote steps of the VCO bench instead (Section 10).

10. Nominal parameters
----------------------

tests/cases/nominal_params.json is generated, and its ``generated`` and ``generated_by`` fields
say how. It was made by the hand run

``python3 benches/blocks/cdr.py --write-params tests/cases/nominal_params.json --corner tt
--figures build/cocotb/params/blocks_tt.log --static-phase-loop``

The block figures come from a first run of the same command without the two options, which
measured every block bench at tt (slicer, frontend, vco, digital and loop) and then stopped at
the phase-loop run. The VCO table and the step responses were measured in the second run. The
phase loop takes the static vote steps (vco_prop_step_pct = +0.825 %, vco_dn_step_pct =
−0.769 %), bbpd_latency_ui = 6.57, no random-vote offset and f0 = 499.99 MHz from the VCO
bench's confirming run. The VCO netlist was the working copy being redesigned at the time, with
band 8 at vctrl 0.5985 V for 500 MHz, bands 4.08 % apart, a fine range of ±13.9 % and 0.25 % of
drift from −40 to 105 °C. The file must be made again without ``--static-phase-loop`` when the
phase-loop run passes at tt.
