=========================
okapi-lock design review
=========================

1. Method
=========

The plan was read against the requirements by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported only faults they could show. A second
reading added cases D1 to D4, and the first extraction of the drawn VCO case D5. R17 to R23 come
from the review held after the logic, the drawn VCO and the AMI model had landed. The table below
keeps each fault, its severity, the fix in the plan and the test or run that covers it. "Not built"
means that the part the test needs does not exist yet, and the row stands in signoff/pending.

The plan's spread-spectrum mode (architecture Section 5, step 6) was read in the same way, by
reading and arithmetic alone, and showed no fault. The one fault that the built mode met, ready
raised during the phase loop's pull-in, is described in doc/notes/ssc.rst with its fix. Findings
R24 to R33 come from the review after the votes reached the ring, and each is in the table below.
Where a row's test is not met yet, the row stands in signoff/pending with its figures. R34 to R40
come from the review after the spread-spectrum mode. R34 and R35 belong to the half-rate mode,
which runs on the logic, both models and the transistor lane, and the clean-clone run of commit
b27e7c4 covers both. R36 belongs to the drawn slicer, which is not built yet. R37 to R39, on the
sign-off's wall time and table, and R40, which the fixes of R26, R28, R29 and R33 answer, are in
the table below.

2. Findings
===========

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The lane started from band and vctrl alone, with the sampling phase anywhere in 0.5 UI. A
       0.5 % bang-bang step slews only 0.08 UI in 32 bits, so the checked bits fell outside the eye.
     - Blocks prbs rows
     - Deterministic start: band and C1 voltage from a transistor VCO run within 0.05 % of 500 MHz,
       ring and clock-buffer .ic from that run, div4 started from its reset, and the data delayed
       onto the eye centre.
     - The lane prints freq_error_bit32_ppm, phase_error_bit32_ui and dither_uipp at every corner.
       The start state comes from block runs until the model exists. make delay-sweep runs the
       lane with the data delay offset by ±0.25 UI, and gave 0 errors at every corner
       (doc/notes/lane.rst).
   * - R2
     - Free-running lock windows put ready anywhere from 22.4 to 38.8 µs after wake.
     - Blocks wake_lock
     - The sequencer clears both counters and starts a window when PLL settling ends.
     - The lock detector's start input opens a window at once, taking both counts as its base
       (tests/rtl). The logic bench wakes at eight reference phases (blocks wake_lock).
   * - R3
     - A successive approximation that keeps a bit at or below target ends on the band below
       500 MHz, at position 0.85 to 0.9.
     - Costs margin
     - A fifth step keeps the nearer of band k and k+1, and the bands are geometric and at most
       6.5 % apart.
     - blocks prints vco_band_position and vco_band_step_pct at every corner. The logic bench has a
       case with the target 0.2 % above a band.
   * - R4
     - One loop filter could not serve both the PLL and the bang-bang loop (0.09 to 0.2 UIpp of
       dither).
     - Costs margin
     - Proportional current straight into the ring, the pump on C1 alone in the phase loop, R and C2
       switched in only for the PLL.
     - The VCO has the proportional path (vco_prop_step_pct) and lf switches R and C2 on fa_sel.
       The lane prints dither_uipp, and blocks prints the model's jitter tolerance at 10 MHz
       (jtol_10mhz_uipp, doc/notes/jtol.rst).
   * - R5
     - The rx_clk domain was never reset, so Icarus saw X in the Gray count.
     - Blocks logic rows
     - Asynchronous assertion and synchronised release of that domain's reset.
     - tests/rtl checks that no output of the lock detector is X after reset with rx_clk stopped.
       The logic bench has a wake with corrupted data.
   * - R6
     - Long runs compress the CTLE, which a linear model cannot show.
     - Costs margin
     - The CTLE stays linear to 1.5 times the pad swing or the model applies its DC transfer curve.
     - blocks prints ctle_p1db_mvppd at every corner, and the lane compares the model with the
       transistors at ff_cold (model_eye_agrees, model_margin_agrees).
   * - R7
     - A square-law vctrl stage gives Kvco of 49 to 395 MHz/V.
     - Costs margin
     - Level-shifted, degenerated vctrl-to-current stage.
     - blocks prints vco_kvco_ratio over 11 points at every corner.
   * - R8
     - CI's CPU time reached 268 minutes.
     - Costs margin
     - Per-bench CPU budgets and faults aimed at short benches.
     - Every bench prints its CPU seconds (cpu_*_s). The slicer fault reruns only the offsets bench.
   * - R9
     - The offset budget was wrong by a factor of two.
     - Costs margin
     - Slicer target of 10 mV worst of 80 draws, subtracted from the model's vertical margin.
     - offsets prints the worst offset of eight slicers in each of 10 samples. The model margin is
       not built.
   * - R10
     - The lane and the model could define the sampling instant differently.
     - May block model_margin_agrees
     - One definition (clock crossing at the slicer pin plus aperture), equal loads on every phase,
       per-phase delays in the model.
     - The lane uses that definition for its sampling margin, and blocks prints slicer_aperture_ps
       and phase_skew_ps. The model takes the same definition (model/compare.py).
   * - D1
     - AMI_GetWave is fed the unmodified channel in time-domain simulation, so a model that applies
       the CTLE only in AMI_Init shows the slicers a channel without peaking.
     - Blocks ami rows once built
     - AMI_GetWave applies the CTLE before the slicers and CDR. The ami comparison feeds AMI_GetWave
       from the unmodified channel.
     - tests/test_ami.py gives AMI_GetWave a step and gets the CTLE's own step response. The blocks
       bench feeds it the channel at the pads (doc/notes/ami.rst).
   * - D2
     - The band is chosen at one temperature. Drifting from -40 to 105 °C moves the ring about 10 %,
       more than the fine range left after search.
     - Blocks wake after a drift
     - Budget the drift of a fixed band over temperature and supply against the fine range, and run
       search at one extreme with wake at the other.
     - blocks prints drift_wake_us at every corner (row wake_after_drift).
   * - D3
     - The lane passes with a dead or miswired phase detector, because it starts at the settled
       phase and 159 bits drift only 0.03 UI.
     - Hides a broken CDR
     - The transistor slicers, retime and bbpd run with data 0.1 UI early and late, and every slice
       must vote correctly.
     - blocks prints bbpd_wrong_votes and bbpd_latency_ui at every corner.
   * - D4
     - Start-up of bias and ring from idle is never simulated, and a ring of pseudo-differential
       stages can latch in a common-mode state.
     - May block wake_lock
     - Simulate bias and vco from the idle state with the real enables and no .ic.
     - blocks prints vco_start_ns at every corner and fails when the ring does not oscillate.
   * - R11
     - The lane walks about 0.1 UI late from its start. In the VCO every up leg sank current until
       its vote came and every dn leg only with its vote, so the two signs switched differently,
       while a model built from static steps holds its phase.
     - Blocks model_margin_agrees
     - Every vote leg is steered between the control node and a dummy, so both signs switch
       alike. The model takes the vote latency, the up and dn steps under real vote pulses and
       the mean frequency under random votes from a transistor run of vco, clkbuf, slicers,
       retime and bbpd, and the lane's C1 voltage is corrected by that mean.
     - benches/blocks/phase_loop.py prints pl_up_step_pct, pl_dn_step_pct and
       pl_random_offset_ppm at every corner. The lane prints freq_error_bits0_31_ppm.
       make start-sweep compares the model's phase at bit 32 with the lane's (doc/notes/lane.rst).
   * - R12
     - With the vote gain at zero the PLL still locks and the detector hands over, so a dead phase
       loop passed the lock, wake and +1000 ppm rows.
     - Hides a broken CDR
     - ppm_jitter_errors holds the checker to zero errors from lock to the end of the 2 ms case,
       and the lock and wake cases start the data 0.3 to 0.5 UI from the PLL's phase.
     - A test runs the logic bench with the vote gain at zero and expects cold lock, wake and the
       +1000 ppm checker count to fail. The planted fault
       tests/faults/vco_vote_reference_width.patch cuts the vote current tenfold and fails
       wake_lock on blocks at tt; the +1000 ppm case holds under it (R25).
   * - R13
     - The lane bench took 504 to 677 CPU seconds a corner, and a per-bit Python loop through
       cocotb could not run the 2 ms case in the blocks bench's share.
     - Costs margin (CI's aim)
     - Budgets restated from the measured figures. The model advances one 16-bit word per cocotb
       await and samples a precomputed PRBS7 waveform.
     - Every bench prints its CPU seconds (cpu_*_s), recorded in the README. The blocks and lane
       benches are still over their budgets, and the whole CI over its 30 minute aim
       (doc/notes/lane.rst, Section 4).
   * - R14
     - At slow MOS, 1.14 V and −40 °C the VCO had no band up to 500 MHz, and at fast MOS, 1.14 V
       and 105 °C none down to it, because the fine-tune current (vctrl − Vth)/R moved with the
       threshold.
     - Blocks cold lock and wake at the crossings and after a drift
     - The fine-tune current is referred to vc_mid, so that at vc_mid the ring current is the
       bench-referred band current alone, and the band plan is recentred on every crossing.
     - The row vco_band_crossings runs benches/vco_band.py at −40 and 105 °C and at 1.14 and
       1.26 V within every corner. The locked row wake_after_drift runs the drift wake on the
       model with the logic.
   * - R15
     - The loop filter's fit raised an error at slow MOS, 1.14 V and −40 °C and printed no figure.
     - No damping known at that crossing
     - Mended at its cause (doc/notes/crossings.rst).
     - The loop bench at the crossings (doc/notes/crossings.rst).
   * - R16
     - The pfd bench failed at tt and −40 °C because the feedback edge fell inside the pfd's
       power-up reset.
     - No figure inside the specified range
     - The bench's clocks start after the power-up reset, and an edge during that reset is shown
       to cost at most one cycle.
     - The digital bench at the crossings (doc/notes/crossings.rst).
   * - D5
     - The drawn VCO's extraction put 34 to 50 fF of wiring on each phase against the 6 fF
       estimated, 98 to 125 fF on each vote input, and 7 fF on each vote leg's drain node. The
       ring then missed 500 MHz above band 15 at ss_hot, the bbpd's votes rose in 0.7 ns, and
       random votes slowed the ring by 0.5 %.
     - No band at the slow corner; the phase loop's votes wrong
     - Phase tracks on Metal4 in phase order, equally long, starvers stacked under the devices
       they feed, and starvers 1.55 times wider. Vote inputs on their own tracks and each leg's
       current source under its switches (doc/notes/vco_layout.rst).
     - okapi_vco.toml's row vco_band_centre_drawn on the extraction, and the blocks and lane
       benches, which simulate it at every corner.
   * - R17
     - In the extraction ctl coupled 0.82 fF to each up line and 0.35 fF to its complement, and
       0.35 fF to each dn line against 0.83 fF to dnb. Every vote edge put about 0.57 fC of its
       own sign into ctl, a second proportional path that the planted vote-reference fault did
       not cut, so that fault moved no model row.
     - Blocks the planted circuit fault; a loop gain that follows the transition density
     - The votes steer current into pn, which biases a small starver beside every ring starver,
       and no longer touch ctl. The vote nodes vr, pn and vdum run in lanes of their own between
       grounded shield tracks and trunks, the vote lines in lanes fenced off by a shield track,
       and every riser of a vote leg stands between grounded risers (doc/notes/vco_layout.rst).
     - benches/vote_coupling.py prints vote_ctl_imbalance_ff, vote_vr_imbalance_ff and
       vote_pn_imbalance_ff from the extraction at every corner, each at most 0.05 fF
       (okapi_vco.toml). The planted fault tests/faults/vco_vote_reference_width.patch fails
       wake_lock at tt (R25).
   * - R18
     - The vote lines kicked vr (0.11 and 0.79 fF to up and upb, 2.04 and 2.27 fF to dn and dnb),
       about -2.2 fC in a random period, and vr recovered within the random segment, so the
       random-vote offset depended on the segment's length. The notes read a run with 2 pF on vr
       as ruling the kick out, where it confirmed it.
     - Random offset off by about 650 ppm
     - As R17. The phase-loop bench takes the random offset only after five time constants of
       vr, which it measures in the same run.
     - The row vote_vr_imbalance_ff. The phase-loop bench prints vr's time constant, and a hand
       run with 2 pF added on vr gives the random offset within 100 ppm of the run without it
       (doc/notes/phase_loop.rst).
   * - R19
     - The phase-loop bench fitted its steps over ring periods 5 to 8 whatever the ring still
       moved (11 to 31 % unsettled), and passed a latency of 4.4 UI where the bbpd alone takes
       6.3 to 7.0 UI.
     - Misleading model input
     - Each step segment lasts until the ring has settled within 10 %, and a latency below the
       bbpd's own fails the bench.
     - tests/test_phase_loop.py feeds a synthetic ring whose kick decays and expects the
       measurement to refuse it. blocks prints pl_up_settle_pct, pl_dn_settle_pct and the bbpd's
       latency beside pl_latency_ui at every corner.
   * - R20
     - The model adds the random offset less half the sum of the steps to every vote, so it
       cannot replay the bench it came from (10 % and 8 % off on the up and dn steps at tt).
     - Costs margin; weakens model_margin_agrees
     - The phase-loop bench fits a term per up vote, a term per dn vote and a term per vote
       change to its own vote sequence, with the votes acting at the measured latency, and the
       bit-by-bit ring and the AMI model take the same three terms (doc/notes/phase_loop.rst
       Section 9). No lag term was needed.
     - blocks prints phase_loop_replay_up_pct, _dn_pct and _random_pct at every corner, held
       within 5 % by the rows vote_replay_up, _dn and _random of signoff/okapi.toml; tests/
       test_phase_loop.py replays a recorded tt run and synthetic sequences with known terms.
       The terms are solved from the same three segments, so the replay checks the handoff from
       bench to model, not the form of the model. The bench cannot tell a kick per vote change
       from a level under mixed votes.
   * - R21
     - The AMI rows compare the AMI model with the bit-by-bit model whose CTLE and loop it
       copies, and nothing ties the AMI model to the transistors.
     - Misleading if read as more
     - The datasheet says what the AMI rows compare, and the lane bench also runs the AMI model
       on the lane's pad steps, seeds, band and start phase and prints its eye and margin against
       the transistor lane (doc/notes/ami.rst Section 7).
     - The lane prints ami_lane_eye_error_pct and ami_lane_margin_error_pct at every corner, for
       information; tests/test_ami.py covers the comparison and its failures.
   * - R22
     - CI took 114 minutes against a landing limit of 120. Every run of a bench waited for the one
       before, the lane at ss_hot alone held the sign-off for about 51 minutes, no deck saved
       only what it read, runs were repeated within a bench, and the vote fault's rerun of
       blocks met its 60-minute time-out.
     - Costs margin (CI's aim); the planted fault could not finish
     - Plain decks run in a pool of parallel workers, one folder and one ngspice thread a run,
       with no run made twice, ``.save`` of what is read, a start run that ends once it has its
       figure, and benches and configurations side by side. KLU was tried on the lane and the
       phase loop and not kept. The phase loop starts from the operating point in blocks and
       runs beside the lane's start and transient, and makes two loop runs at the most, so that
       the vote fault's reruns of blocks end within their time-out (doc/notes/benches.rst
       Section 6).
     - Every bench prints its CPU and wall seconds for each part, and the datasheet's CPU tables
       give them with the sign-off's total CPU seconds and CI's wall time. CI is still over its
       30-minute aim and the sign-off over 12,000 CPU seconds (signoff/pending).
   * - R23
     - The ring answered a vote 9 to 18 UI late, behind the pole of ctl, so the phase loop's
       latency was 15.1 to 25.2 UI against a budget of 5. The lane dithered 0.16 to 0.20 UIpp and
       walked about 0.2 UI in its settling bits, and on a held-out seed pair the model's margin
       was 29 % off the lane's at ff_cold.
     - Costs margin at every corner; model_margin_agrees holds only on the locked seeds
     - The votes reach the ring through pn past the control mirror (R17), and the model carries
       whatever lag remains as a fitted first-order term.
     - blocks prints pl_latency_ui at every corner, at most 9 UI, and the lane its dither and its
       mean frequency over bits 0 to 31. The replay of R20 holds without a lag term. The model's
       margin error on a second seed pair at every corner is not recorded yet
       (signoff/pending).
   * - R24
     - The phase-loop bench read a term common to the up and dn steps (about −0.035 %) as
       latency, skewing the clean latencies to 9.28 and 6.33 UI at tt, and judged settling
       against the step it measured, so it stopped on the faulted ring at every corner. The
       common term was the ring's start: f0 was read 16 ns into the run, about 300 ppm above the
       settled ring that the gaps showed.
     - Blocks the planted circuit fault; misleading model input
     - The ring settles for 28 ns before the data, f0 is read before the first data edge, the
       latency is the time to half the step of the half-difference of the up and dn responses
       (the common term printed apart), a gap is read only once it lies within 50 ppm of f0, and
       a step may still move by a tenth of the static step of its sign or 50 ppm, whichever is
       larger. One repeat at the longest segments, two loop runs at the most
       (doc/notes/phase_loop.rst, Sections 2 and 8).
     - tests/test_phase_loop.py: a −350 ppm common term with ±0.08 % and ±0.7 % votes acting
       after 8 UI gives 8 ± 0.5 UI for both signs, with tt's and ff_cold's static steps; a lagging
       ring, a gap not back at f0, vr still moving. Hand runs at every corner, clean and faulted:
       latency 7.2 to 8.2 UI clean, 7.6 to 7.9 UI faulted, common term under 0.013 %.
   * - R25
     - The vote fault named ppm_jitter_errors, which it cannot move, because the integral path
       pumps from the same votes and holds +1000 ppm.
     - A part of the specification stayed open on a wrong target
     - The fault names wake_lock, and its patch says what it does.
     - The faults stage of the clean-clone CI run of c30c1b9: wake_lock failed at tt (64 µs) and
       held at ss_hot and ff_cold. In the run of 5de4a7c, with the model's fitted vote terms, it
       failed at ss_hot (64 µs) and held at tt and ff_cold (20.56 µs), where only the
       jitter-tolerance stretch row moved. Caught at one corner of three
       (signoff/pending, review_vote_fault_row).
   * - R26
     - The lane walked 0.06 to 0.11 UI late from the model's start phase in its settling bits,
       while the model stayed within 0.005 UI, so the model's margin was 12 to 17 % larger than
       the lane's.
     - Costs margin; model_margin_agrees held only on the locked seeds
     - The lane starts in equilibrium (R33) at the model's mean sampling phase once the model's
       loop has settled after ready, and the model's edge phases take the transistor balance
       points (R29). Lock point and walk are means (R28). A data sample within 0.03 UI of the
       eye centre needs no centring in the circuit.
     - The lane prints lock_point_ui, walk_ui and model_lock_point_error_ui at every corner
       (doc/notes/lane.rst Sections 7 and 8): in the clean-clone run of 5de4a7c the walk was
       under 0.025 UI and the model's lock point within 0.024 UI of the lane's at every corner.
       The second seed pair gave margin errors of 0.7 to 3.7 %. The start sweep from ±0.25 UI
       agrees within 0.03 UI at ff_cold alone (signoff/pending, review_lock_point).
   * - R27
     - The sign-off evaluated the same PSP devices again and again. The extraction kept every
       finger as its own device (422 against 208 in the schematic), about 48 ngspice runs shared
       8 cores, and each of about 350 short VCO runs parsed the deck anew. CI took 86 to 94
       minutes and 20,000 to 25,000 CPU s.
     - Costs margin (CI's aim); a two-core machine could not land the project
     - The sign-off reads the extraction with exactly parallel transistors merged as m=N (325
       devices), every bench draws on one count of runs for the machine, VCO points asked for
       together share an ngspice session, and KLU was tried at every corner and not kept
       (doc/notes/benches.rst Sections 4 and 7).
     - tests/test_merge.py, tests/test_spice.py and tests/test_vco.py. The merged netlist's
       frequencies lie within 0.003 ppm of Magic's at every corner. The datasheet's CPU tables,
       the sign-off's total and CI's wall time come from one clean-clone run.
   * - R28
     - The lock point would have been judged at single instants inside a dither of 0.07 to
       0.12 UIpp.
     - Would decide the walk and the agreement by the dither's phase
     - Lock point and walk are means of the sampling phase over the checked bits, and the lane
       starts from the model's mean phase over 16 words.
     - tests/test_measure.py: a 0.04 UI offset under a 0.115 UIpp limit cycle of 32 UI reads
       0.04 ± 0.005 UI from eight starting phases; tests/test_model.py: the word mean and the
       model's start placement.
   * - R29
     - The edge-vote balance point could not come from the phase loop's random segment, whose
       pattern forces every vote.
     - The model's lock point would carry a number that no run measured
     - benches/blocks/balance.py sweeps PRBS7 data at the front end's slope across each edge
       sample of a free extracted ring with the votes held off it, and the model's edge phases
       take each slice's balance point, its data phases their own clkbuf delay and the aperture
       (doc/notes/balance.rst).
     - tests/test_balance.py: known answers, swapped and garbled votes, and a 10 ps skew of ph3
       at the slicer pin moving slice 1's balance point by 10 ± 1 ps at tt. blocks and lane print
       the balance points at every corner.
   * - R30
     - Under a planted VCO fault whose build only redraws the GDS, a merged netlist in the copy
       would stay the clean one.
     - The fault would never be caught
     - ``make merged`` draws, extracts and merges, and is the vote fault's build. The merge
       refuses an extraction older than its GDS. The missing via's layout fails the extraction's
       match, so that fault's build redraws the GDS and deletes the clean merged netlist.
     - tests/test_merge.py applies the vote patch to a copy and finds the leg reference at
       l = 5u in the merged netlist. lvs catches the missing via in the sign-off.
   * - R31
     - The CPU plan reached about 17,000 CPU s, not 14,000, and a 1 % gate cannot hold a
       random-vote offset of a few ppm.
     - The bar would be missed by design
     - The bar is 16,000 CPU s and 50 minutes, frequency offsets are held within 50 ppm, the
       lane simulates 175 bits in place of 192, and the aim of 12,000 CPU s and 30 minutes
       stays pending.
     - The CPU table of the clean-clone run (datasheet Section 9). The aim stands in
       signoff/pending (cpu_budget, ci_time).
   * - R32
     - The settle test sat on its own threshold: a 0.7 % step still moving 10 % moved 70 ppm,
       allowed at ff_cold and refused at tt by 2 ppm.
     - Minor
     - The allowance is a tenth of the static step or 50 ppm, and the tests stand clear of it.
     - tests/test_phase_loop.py with tt's and ff_cold's static steps: a 0.05 % step drifting 40
       ppm and a 0.7 % step moving 5 % pass; on static steps of 0.03 %, a 0.05 % step moving 45 ppm
       passes at the 50 ppm floor and one moving 75 ppm fails; a 0.7 % step still moving 20 %
       fails.
   * - R33
     - The lane started from a 13 ns confirming run whose ring had not settled (2,637 ppm fast at
       tt) and from pmos reference voltages at the nominal supply, 0.5 to 0.75 mV above the
       lane's, so its first periods ran 3,500 to 5,100 ppm slow and C1 climbed 4.2 to 4.8 mV.
     - Costs margin and model agreement
     - 40 ns settle runs of ring, clkbuf and slicer loads under balanced random votes at the
       lane's supply, at the lane's steps and tuned within 150 ppm; every internal node of vco
       and clkbuf in the lane's .ic (doc/notes/lane.rst Section 7).
     - The lane prints first_periods_ppm and c1_move_mv at every corner. C1 holds within 1 mV;
       the first eight periods meet ±1000 ppm at tt and not at ss_hot and ff_cold, where what is
       left is the bang-bang loop's first swing (signoff/pending).
   * - R34
     - A plan that held the four odd clkbuf outputs low at half rate would stop retime, which
       launches all nine outputs on ck3 (ph3 buffered), so no vote would be made, the checker
       would never sync and the second search would end in cal_fail.
     - Serious
     - No clkbuf output stops at half rate. The unused slicers stay clocked, or each is stopped
       by a gate at its own clock pin, with the same gate, held open, in all eight branches.
     - Covered. Every slicer stays clocked at 1 Gb/s. The bbpd's half-rate bench on the
       schematic (benches/decks/digital_half.sp) shows d1 and d3 captured by retime with 727 to
       1257 ps of setup and hold and every vote right at every corner, held by the rows
       bbpd_half_votes and retime_half_* of signoff/okapi.toml, and the 1 Gb/s lane met every
       half-rate lane row at every corner in the clean-clone run of commit b27e7c4
       (doc/notes/half_rate.rst, Sections 3 and 4).
   * - R35
     - The 1 Gb/s transients at three corners, the half-rate model cases in blocks and again in
       the vote fault's reruns, and the drawn slicer would take the sign-off to about 16,500 to
       17,300 CPU s, past its bar of 16,000.
     - Serious for the CPU budget
     - The mode lands with savings measured in the same clean-clone run, the half-rate
       transient shares the lane bench's block measurements and runs beside the 2 Gb/s one, and
       the datasheet's CPU table holds the sign-off under 16,000 CPU s.
     - Covered. In the clean-clone run of commit b27e7c4 the 1 Gb/s transients took 454 to 612
       CPU s a corner, 1572 in all, beside the 2 Gb/s ones and from the same block runs, and the
       sign-off took 12,765 CPU s against the bar of 16,000, with CI at 36 minutes (datasheet,
       Section 10). No saving was needed for the bar; the savings of R37 and R38 were already
       in the runs before.
   * - R37
     - The phase-loop bench ran its loop twice at ff_cold, where the gap before the dn votes stood
       58 ppm off f0 against 50, and twice at every corner under the vote fault, about 1,300 CPU
       s of the sign-off and the longest chain of the faults stage.
     - Serious for the CPU and wall budgets
     - The dn step runs beside the random and up votes from the placing run's state, so no gap
       precedes it, and the first round sizes both step segments at their longest when a static
       step's settle allowance lies below 300 ppm (doc/notes/phase_loop.rst, Sections 1 and 10).
     - tests/test_phase_loop.py: with ff_cold's static steps and with an eighth of them, on a ring
       whose steps drift by about 230 ppm over an 8-period span, the sized segments pass in one
       round and the eighth fails at 8 periods. In the clean-clone run of 8f7d34f the phase loop
       made one round (three ngspice runs) at every corner, clean and under the vote fault.
   * - R38
     - The faults stage ran two of eight cores for about half an hour, because the vote fault's
       blocks reruns were serial chains around one long phase-loop transient.
     - The largest part of CI's wall time
     - The phase loop's dn segment runs beside the random and up segments from one settled state
       (every node of the deck in its .ic). Four runs side by side missed the bar of 1 % and 50
       ppm at tt and were not kept (Section 10.2 of doc/notes/phase_loop.rst). The model cases
       already ran one case a process.
     - The clean-clone run of 8f7d34f: faults stage 873 s (1,910 s in the run of a2e2323), the
       vote fault's blocks chain 455, 434 and 431 s of wall time at tt, ss_hot and ff_cold, CI
       1945 s and the
       sign-off 11,202 CPU s (doc/datasheet.rst, Section 10). The aim of 30 minutes is still
       missed (signoff/pending, ci_time).
   * - R39
     - signoff's own table (spec/values.csv) labels the netlist of every lane and block row
       'schematic', though those runs simulate the VCO's merged extraction.
     - Minor
     - A row of signoff/pending whose reason starts with 'tool:' says what the table shows and that
       README.md and doc/datasheet.rst give each figure's source.
     - signoff/pending, values_source, with the counts of the clean-clone run of 8f7d34f.
   * - R40
     - On a seed pair held out from the project's runs the model's sampling margin was 21.1, 3.7
       and 19.4 % off the lane's, from a start out of equilibrium and off the lane's lock point.
     - The agreement row held only on the seeds it ran
     - The fixes of R26, R28, R29 and R33.
     - The locked seeds in the clean-clone run of 5de4a7c gave 3.4, 0.1 and 10.6 % (10 % aimed
       at, missed at ff_cold), and the project's second seed pair 0.7, 3.7 and 2.5 % (make
       seed-run, doc/notes/lane.rst Section 5). The held-out pair itself was not run.
