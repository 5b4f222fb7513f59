# okapi-lock

okapi-lock is a 2 Gb/s NRZ receive slice for the line-side ports of a retimer, on IHP SG13G2
1.2 V CMOS (1.14 to 1.26 V, −40 to 105 °C). It is quarter rate. Clock and data are recovered by
a dual-loop CDR: a charge-pump PLL on the 125 MHz reference acquires frequency, and a hysteresis
frequency lock detector hands over to a bang-bang phase loop on the data. The lock detector
declares lock at a difference of at most one count in 2048 reference cycles (488 ppm a count) and
returns to acquisition only at five counts or more.

## 1. Block diagram

```
 bench Tx 800 mVppd, 50 Ω/side, 30 ps ──► coupled RLGC channel, 7 dB at 1 GHz ◄── aggressor Tx
                                                 │ rxp, rxn
          rx_pad (200 fF/side) ──► term (2 × 50 Ω rppd) ──► ctle ──► vs_p, vs_n
                                                                        │
            ph0..ph7 ──► clkbuf ──► 4 data + 4 edge slicers ──► retime ─┬─► bbpd ─► up/dn ─┬─┐
              ▲                                                         └─► demux ─► rx_data[7:0]
              │ proportional votes ◄────────────────────────────────────────────────────┘ │
            vco (4-stage ring, band[3:0]) ◄── vctrl ◄── lf ◄── cp ◄── fa_sel ◄── pfd ◄────┘
              │                                        (integral path)
              └──► div4 ──► div2 (250 MHz), rx_clk (125 MHz) ──────────────────────► logic
 ref_in 125 MHz ──► refbuf ──► pfd, logic            ibias 50 µA ──► bias ──► every block
 logic (okapi_logic): sequencer, lock detector with band search, band retention,
                      PRBS7 checker, registers ──► band[3:0], fa_sel, vc_hold, en, rst
```

Every block is a hand-written SPICE subcircuit in spice/, one block a file, on the kit's devices
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim and the ESD diodes). spice/rx_lane.sp only wires them.
The VCO with its band DAC is drawn: layout/vco.py places the kit's own device cells with gdstk
and wires them, and the lane and block benches simulate its extraction.
The logic in rtl/ (top okapi_logic) holds the wake-up sequencer with its time-outs, the
hysteresis lock detector with the five-step band search, band retention in idle, the PRBS7
checker and the register block. The bit-by-bit link model in model/ takes its parameters from the
block benches at the same corner in the same run, and a cocotb bench on Icarus closes the
logic's loops around it. The transistor lane starts from the band, C1 voltage and sampling phase
that the logic found on the model.

## 2. Results

The figures below come from `signoff run signoff/okapi.toml`, run by `.ci/run` in a clean clone
of commit accc6fc, which took 106 minutes on 8 cores. `.ci/run` in a clean clone of commit
57bee38, with nothing beside it, gave the same figures to the last printed digit and passed:
okapi.toml gave SIGNOFF OPEN and okapi_vco.toml SIGNOFF PASS. In okapi.toml everything that
failed is listed in signoff/pending: the AMI and flow rows, which are not built, and the planted
fault vco_vote_reference_width, which is not caught. That fault rebuilds the layout from the
patched schematic and draws the vote reference a decade too long. Its blocks runs gave no
checker error at +1000 ppm at tt and ss_hot (phase-loop steps of +0.13 and −0.29 %, and +0.09
and −0.18 %), and the run at ff_cold was stopped by signoff's 60-minute time-out, because the
machine was shared with other runs. The run of 57bee38 took 138 minutes on that shared machine,
so the CPU times below are those of accc6fc.

The VCO with its band DAC is drawn, and every lane and block figure simulates its extraction
(marked "extracted": wiring capacitance, no wiring resistance). The other blocks are schematic
(ngspice on the kit's models, with estimated wire loads and the kit's own junction areas), and
the training figures come from the bit-by-bit model with the real logic around it, marked
"model".

The rows of the specification are listed first. Each lane transient checks 127 bits of PRBS7
after 32 settling bits, with ngspice's devices silent, so it proves no error rate below that
count. The +1000 ppm case simulates 4 million bits on the model with 0.2 UIpp of sinusoidal
jitter at 1 MHz and no random jitter or noise, so its zero errors are an estimate.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| PRBS7 errors, VCO extracted (prbs_typical, prbs_corners) | 0 | 0 | 0 | 0 | met |
| bits checked (prbs_bits) | at least 127 | 127 | 127 | 127 | met |
| slicer-input eye height, VCO extracted (eye_height_slow) | at least 80 mVppd at ss_hot | 699 | 735 | 657 | met |
| slicer-input eye width, VCO extracted (eye_width_slow) | at least 0.55 UI at ss_hot | 0.90 | 0.90 | 0.91 | met |
| energy, VCO extracted | at most 12 pJ/bit at tt | 3.25 | 2.85 | 3.72 | met |
| 500 MHz in the band's fine range, extracted, in the lane's blocks bench (vco_band_centre) | 0.25 to 0.75 | 0.45 | 0.53 | 0.53 | met |
| the same on the drawn VCO alone (okapi_vco: vco_band_centre_drawn) | 0.25 to 0.75 | 0.46 | 0.53 | 0.53 | met on the extracted layout, by hand on accc6fc's code |
| the same at −40 and 105 °C, 1.14 and 1.26 V, extracted (vco_band_crossings) | 0.25 to 0.75 | 0.44 to 0.55 | 0.48 to 0.62 | 0.37 to 0.57 | met |
| DRC and LVS of the drawn VCO (okapi_vco) | 0 errors, match | | | | met, by hand on accc6fc's code |
| cold lock, model (cold_lock) | at most 150 µs | 35.1 | 35.1 | 35.1 | met |
| wake, model (wake_lock) | at most 25 µs | 20.6 | 20.5 | 20.6 | met |
| wake after a temperature drift, model (wake_after_drift) | at most 25 µs | 20.6 | 20.5 | 20.6 | met |
| returns to acquisition at +1000 ppm, model (ppm_jitter_hold) | 0 | 0 | 0 | 0 | met |
| time simulated after lock, model (ppm_jitter_span) | at least 2000 µs | 2000.3 | 2000.3 | 2000.3 | met |
| checker errors at +1000 ppm, model (ppm_jitter_errors) | 0 | 0 | 0 | 0 | met |
| model against lane, eye height (model_eye_agrees) | at most 20 % | 2.0 | 4.9 | 0.4 | met |
| model against lane, sampling margin (model_margin_agrees) | at most 20 % | 6.4 | 0.6 | 18.8 | met |
| worst slicer offset of 8, 10 samples (slicer_offset) | at most 20 mV | 6 to 12 | | | met at tt |
| logic bench (logic_bench, logic_cases, logic_reset) | 0 failures, 6 cases, 0 X bits | 0 failures in 8 cases, 0 X bits | | | met |
| wrong bbpd votes, data 0.1 UI early and late (bbpd_votes) | 0 | 0 | 0 | 0 | met |
| bias and VCO start from idle, extracted (vco_start) | at most 1000 ns | 71 | 83 | 62 | met |
| AMI against model, eye height (ami_eye_agrees) | at most 20 % | 0.11 | 0.06 | 0.32 | met by hand on this run's model parameters, not yet in a sign-off run |
| AMI against model, sampling margin (ami_margin_agrees) | at most 20 % | 4.6 | 1.1 | 2.6 | met by hand on this run's model parameters, not yet in a sign-off run |
| jitter tolerance, flow rows | | | | | not built, in signoff/pending |

The lane starts from what the logic found on the model: band 7, 13 and 3 and a sampling phase
of −0.053, −0.077 and −0.070 UI at tt, ss_hot and ff_cold. The planted faults are a slicer pair
made unequal (caught by slicer_offset), a reversed fifth search step in the logic (caught by the
logic bench), a VCO vote reference drawn a decade too long (meant for ppm_jitter_errors on the model, and
not caught) and a via left out of the drawn VCO (caught by LVS in okapi_vco). The registers of the
logic, the block figures, the VCO's layout and the CPU time of each bench are in
doc/datasheet.rst. The plots in doc/ are the channel's loss (channel_loss.png), the drawn VCO
(vco_layout.png), the first lane's eye at tt (eye_tt.png, made on commit 43a3ea6 on the
schematic, before the VCO was redesigned and drawn), a cold lock of the logic on the model
(training_tt.png), the model's margin scan (margin_tt.png) and the model's jitter tolerance at tt
(jtol_tt.png, with its table jtol_tt.csv).

The CPU time of each bench per corner, from the same run, is listed below against its budget.

| Bench | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| blocks, model with the logic included | 1762 s | 2104 s | 1889 s | 480 s |
| lane, start state and transient | 2533 s | 2684 s | 2610 s | 900 s |
| logic (once) | 137 s | | | 300 s |
| offsets, per sample | about 47 s | | | 60 s |

The whole `.ci/run` took 106 minutes on 8 cores, over its 30 minute aim, most of it the lane
and the planted fault that reruns blocks at every corner. Both long benches are over their CPU
budgets, more so since the VCO's extraction is simulated. The attempts are recorded in
doc/notes/lane.rst.

## 3. Commands

On a fresh machine with the tools of Section 4 and the Python packages of requirements.txt
(`python3 -m pip install -r requirements.txt`), the lane runs at the typical corner with

```
make lane CORNER=tt
```

and the tests and the sign-off run with

```
make test
```

which is what `.ci/run` calls after it installs the Python packages. `make test` runs the Python
tests, the logic's Icarus benches and synthesis check (tests/rtl/run.sh), draws the VCO
(`make gds`, build/gds/vco.gds), and then runs `signoff run` on each configuration in signoff/:
okapi.toml for the lane and okapi_vco.toml for the drawn VCO. `make extract` writes the VCO's
extraction for hand runs. `make logic` runs the cocotb logic bench alone, `make flow` takes the
logic through the kit's stock OpenROAD flow into build/flow (doc/notes/flow.rst), `make ami`
builds the IBIS-AMI model into build/ami/ (doc/notes/ami.rst), `make plots` redraws the plots,
and `make start-sweep` and `make seed-run` run the longer lane sweeps of
doc/notes/lane.rst.

## 4. Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13,
Yosys with read_slang, g++ for the AMI model, Python 3.11 with the packages in requirements.txt
(cocotb, gdstk, pyibis-ami and the klayout module among them), and the sign-off command `signoff`. signoff judges every row of the specification at the three
locked corners (tt, ss_hot, ff_cold) and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
reason.

## 5. Repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and rx_lane.sp |
| layout/ | the VCO's layout script, its plot and the wiring-capacitance report |
| channel/ | the coupled RLGC channel and its loss plot |
| benches/ | the blocks, lane, VCO band, logic and offsets benches, sweeps and plots |
| okapi/ | ngspice runner, bench transmitters, PRBS7, measurements, lane deck |
| model/ | the bit-by-bit link model, and the AMI model's parameters and comparison |
| ami/ | the IBIS-AMI receive model (C++), its .ami and .ibs files |
| rtl/ | SystemVerilog logic |
| flow/ | the logic's configuration, constraints and script for the kit's stock OpenROAD flow |
| tests/ | pytest tests, the cocotb cases (tests/logic), the Icarus benches (tests/rtl), planted faults (tests/faults), inputs written here (tests/cases) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes and plots |
