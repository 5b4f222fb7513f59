# okapi-lock

okapi-lock is a 2 Gb/s NRZ receive slice for the line-side ports of a retimer, on IHP SG13G2
1.2 V CMOS (1.14 to 1.26 V, −40 to 105 °C). It is quarter rate. Clock and data are recovered by
a dual-loop CDR: a charge-pump PLL on the 125 MHz reference acquires frequency, and a hysteresis
frequency lock detector hands over to a bang-bang phase loop on the data. The lock detector
declares lock at a difference of at most one count in 2048 reference cycles (488 ppm a count) and
returns to acquisition only at five counts or more. In the spread-spectrum mode (CTRL.ssc_en) the
slice tracks data with a triangular down-spread of 0 to −5000 ppm at 33 kHz against an unspread
reference, and the detector returns to acquisition only at ten counts or more. In the half-rate
mode (CTRL.half_rate) the same ring, reference, lock detector and band receive 1 Gb/s NRZ, and a
rate change costs one idle and one wake with the kept band. The logic, the bit-by-bit model, the
AMI model and the transistor lane run that mode (doc/notes/half_rate.rst).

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
                      PRBS7 checker, registers ──► band[3:0], fa_sel, vc_hold, en, rst,
                                                   half_rate (to the bbpd's rate input)
```

Every block is a hand-written SPICE subcircuit in spice/, one block a file, on the kit's devices
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim and the ESD diodes). spice/rx_lane.sp only wires them.
The VCO with its band DAC is drawn: layout/vco.py places the kit's own device cells with gdstk
and wires them, and the lane and block benches simulate its extraction.
The logic in rtl/ (top okapi_logic) holds the wake-up sequencer with its time-outs, the
hysteresis lock detector with the five-step band search, band retention in idle, the PRBS7
checker, the register block, the spread-spectrum mode (doc/notes/ssc.rst) and the rate
register and half-rate word of the half-rate mode. The bit-by-bit link model in model/ takes its parameters from the
block benches at the same corner in the same run, and a cocotb bench on Icarus closes the
logic's loops around it. The transistor lane starts from the band that the logic found on the
model and from the model's mean sampling phase once its phase loop has settled after ready. Its
ring and vote path start from settle runs under random votes at the lane's own supply, so that
C1 holds within 1 mV over the transient, and the model's edge phases take the balance points of the edge-balance
bench on transistors (doc/notes/lane.rst, Sections 3, 7 and 8, and doc/notes/balance.rst). The
model's ring takes a term per up vote, per dn vote and per vote change, fitted to the phase-loop
bench's own vote sequence (doc/notes/phase_loop.rst, Section 9).

## 2. Results

The figures below come from the benches of `signoff run signoff/okapi.toml`, run by `.ci/run` in
a clean clone of commit b27e7c4 with an empty HOME and nothing beside it, on an otherwise idle
machine. That run took 36 minutes and its sign-off 12,765 CPU seconds on 8 cores. Every row of
the specification held at every corner, at 2 Gb/s and at 1 Gb/s, all four planted faults of
okapi.toml were caught, and both okapi.toml and okapi_vco.toml gave SIGNOFF PASS.
signoff/pending lists the project's own open items: the vote fault, whose row wake_lock fails at one
corner of three, the lane's first periods at ss_hot and ff_cold, the start sweep not run again
since the bbpd's rate input, the CPU and CI aims and the drawn slicer
(below the table). The VCO with its band DAC is drawn, and every lane and
block figure simulates its extraction (wiring capacitance, no wiring resistance) with exactly
parallel transistors merged. The other blocks are schematic. Training, AMI and
jitter-tolerance figures come from the bit-by-bit model, the AMI figures through the C++ model
loaded by pyibis-ami.

Each lane transient checks 127 bits of PRBS7 after 32 settling bits with ngspice's devices
silent, so it proves no error rate below that count. The +1000 ppm case simulates 4 million bits
on the model with 0.2 UIpp of sinusoidal jitter at 1 MHz and no random jitter or noise, the
spread-spectrum hold simulates 2 million bits with the same jitter, the 1 Gb/s +1000 ppm case
2 million bits with the same jitter, and the jitter tolerance assumes 5 ps rms of random jitter
and no noise over 262,144 bits a trial (131,072 at 1 Gb/s), so their figures are estimates.

| Row | Limit | tt | ss_hot | ff_cold | From |
|---|---|---|---|---|---|
| PRBS7 errors in 127 bits | 0 | 0 | 0 | 0 | lane, VCO extracted |
| slicer-input eye height (mVppd) | at least 80 at ss_hot | 701 | 736 | 659 | lane, VCO extracted |
| slicer-input eye width (UI) | at least 0.55 at ss_hot | 0.90 | 0.90 | 0.91 | lane, VCO extracted |
| energy (pJ/bit) | at most 12 at tt | 3.35 | 2.94 | 3.82 | lane, VCO extracted |
| lane lock point and walk (UI) | walk under 0.05, the project's aim | +0.008, +0.021 | −0.025, +0.004 | +0.011, +0.015 | lane, VCO extracted |
| 1 Gb/s PRBS7 errors in 127 bits | 0 | 0 | 0 | 0 | lane, VCO extracted |
| 1 Gb/s slicer-input eye height (mVppd) and width (UI) | at least 80 and 0.55 at ss_hot | 706, 0.96 | 777, 0.96 | 668, 0.95 | lane, VCO extracted |
| 1 Gb/s energy (pJ/bit) | at most 12 at tt | 6.66 | 5.85 | 7.61 | lane, VCO extracted |
| cold lock (µs) | at most 150 | 35.1 | 35.1 | 35.1 | model with the logic |
| wake (µs) | at most 25 | 20.5 | 20.6 | 20.5 | model with the logic |
| checker errors at +1000 ppm | 0 | 0 | 0 | 0 | model with the logic |
| spread-spectrum cold lock and wake (µs) | at most 150, 25 | 36.1, 21.6 | 36.1, 21.5 | 36.1, 21.6 | model with the logic |
| spread-spectrum returns and checker errors in 1 ms | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model with the logic |
| model against lane, eye height and margin (%) | at most 20 | 1.8, 3.2 | 4.9, 0.7 | 0.1, 4.1 | model and lane |
| model lock point less the lane's (UI) | within 0.03, the project's aim | −0.020 | −0.010 | −0.014 | model and lane |
| 1 Gb/s model against lane, eye height and margin (%) | at most 20 | 1.4, 0.4 | 0.7, 2.8 | 1.4, 2.6 | model and lane |
| 1 Gb/s cold lock, wake and rate change (µs) | at most 150, 25, 25 | 35.1, 20.6, 20.6 | 35.1, 20.6, 20.6 | 35.1, 20.6, 20.6 | model with the logic |
| 1 Gb/s returns and checker errors in 2 ms at +1000 ppm | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model with the logic |
| AMI against model, eye height and margin (%) | at most 20 | 0.11, 0.5 | 0.06, 3.0 | 0.32, 0.8 | AMI and model |
| 1 Gb/s AMI against model, eye height and margin (%) | at most 20 | 0.24, 1.4 | 0.03, 0.8 | 0.29, 1.9 | AMI and model |
| AMI against lane, eye height and margin (%) | for information | 1.9, 3.9 | 4.8, 1.5 | 0.4, 1.2 | AMI and lane |
| jitter tolerance at 10 MHz (UIpp) | at least 0.3, stretch | 0.60 | 0.61 | 0.59 | model |
| 1 Gb/s jitter tolerance at 5 MHz (UIpp) | at least 0.3, stretch | 0.63 | 0.72 | 0.57 | model |
| drawn VCO: DRC, LVS, 500 MHz in the fine range | 0, match, 0.25 to 0.75 | 0, match, 0.51 | 0.45 | 0.57 | VCO extracted |
| drawn VCO: vote-line imbalance into ctl, vr, pn (fF) | at most 0.05, the project's rows | 0.009, 0.001, 0.038 | | | VCO extracted |
| logic through the OpenROAD flow: DRC, antennas, setup and hold slack (ns) | 0, 0, at least 0, at least 0 | 0, 0, 0.542, 0.104 | | | routed logic, slow and fast Liberty |

Every row of the specification with its figures at each corner, the block figures, the logic's
registers, the VCO's layout, the flow and the CPU time of each bench are in doc/datasheet.rst,
whose results tables okapi/datasheet.py writes from the sign-off run (`make datasheet
COMMIT=...`). On the second seed pair (`make seed-run`, run by hand at every corner on the tree of
commit 9e6e779, the circuit of that run) the model's margin agreed with the lane's within 1.6,
2.7 and 0.6 % (doc/notes/lane.rst, Section 5). The planted faults are a slicer pair made unequal (caught by slicer_offset), a
reversed fifth search step in the logic (caught by the logic bench), the lock detector's two exit
thresholds swapped between the modes (caught by the logic bench's spread-spectrum case), a via
left out of the drawn VCO (caught by LVS in okapi_vco) and the reference of the VCO's vote legs
drawn a decade too long, which cuts the phase loop's vote step about eightfold and fails wake_lock
at ss_hot, where it is caught; at tt it fails the 1 Gb/s rate change and at ff_cold the 1 Gb/s
wake, so a row fails under it at every corner but no one row at all three
(signoff/pending, review_vote_fault_row).
signoff/pending also holds the lane's first eight ph0 periods, which run 1,327 and 1,910 ppm
slow at ss_hot and ff_cold against the aim of ±1,000 (review_lane_equilibrium), the start sweep
not run again on the present circuit (review_lock_point), the CPU budgets
of the blocks and lane benches and CI's 30-minute aim. The plots in doc/ are the channel's loss
(channel_loss.png), the drawn VCO (vco_layout.png), the slicer-input eye at ss_hot with the VCO
extracted at 2 Gb/s (eye_ss_hot.png) and at 1 Gb/s (eye_half_ss_hot.png), the AMI model's eye at tt (ami_eye_tt.png), the model's jitter
tolerance at tt (jtol_tt.png), a cold lock of the logic on the model (training_tt.png), a cold
lock and two periods of tracking under spread-spectrum clocking (training_ssc_tt.png) and the
model's margin scan (margin_tt.png). The two training plots come from the model with the logic
at tt on tests/cases/nominal_params.json, in the run `python3 benches/plot_model.py`, which runs
the cases cold_lock and ssc_track.

## 3. Commands

On a fresh machine with the tools of Section 4 and the Python packages of requirements.txt
(`python3 -m pip install -r requirements.txt`), the lane runs at the typical corner with

```
make lane CORNER=tt
```

which took 641 s (11 minutes) in a fresh clone of commit 31efa1d on an otherwise idle machine of
8 cores, 467 s of them in the lane's one transistor-level transient (doc/notes/benches.rst,
Section 7.6), before the 1 Gb/s transient ran beside it (the lane bench's time per corner with
both transients is in the datasheet, Section 10),
and the tests and the sign-off run with

```
make test
```

which is what `.ci/run` calls after it installs the Python packages. `make test` draws the VCO
(`make gds`, build/gds/vco.gds) and builds the IBIS-AMI model (`make ami`, build/ami/), then
runs side by side the Python tests, the logic's Icarus benches and synthesis check
(tests/rtl/run.sh) and `signoff run` on each configuration in signoff/: okapi.toml for the lane,
the logic's flow and the models, and okapi_vco.toml for the drawn VCO. Inside the blocks and
lane benches the ngspice runs go to a pool of as many workers as the machine has cores, which
the environment variable OKAPI_WORKERS can lower.

Every block bench runs from plain ngspice decks in benches/decks. `make decks CORNER=tt` writes
build/decks/tt with the corner's models, the netlist and the default stimulus, and a deck runs
by hand there with `PDK=ihp-sg13g2 ngspice -b ../../../benches/decks/NAME.sp`
(doc/notes/benches.rst).

Other targets serve hand runs. `make merged` writes the VCO's extraction with its parallel
fingers merged (`make extract` stops at Magic's netlist), `make logic` runs the
cocotb logic bench alone, `make flow` takes the logic through the kit's stock OpenROAD flow into
build/flow (doc/notes/flow.rst), and `make datasheet COMMIT=...` writes the datasheet's results
tables and the eye plots from the last sign-off run. `make plots` redraws the other plots, `make
jtol` sweeps the model's jitter tolerance from 100 kHz to 50 MHz (doc/notes/jtol.rst), and `make
start-sweep` and `make seed-run` run the longer lane sweeps of doc/notes/lane.rst.

## 4. Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13,
Yosys with read_slang, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and KLayout,
g++ for the AMI model, Python 3.11 with the packages in requirements.txt (cocotb, gdstk,
pyibis-ami and the klayout module among them), setpriv from util-linux, and the sign-off
command `signoff`. signoff judges
every row of the specification at the three locked corners (tt, ss_hot, ff_cold) and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, with its reason. signoff/pending also holds the
project's own open items, under keys with no colon, which signoff does not judge, and `.ci/run`
prints the whole list after the sign-off, whatever its verdict.

## 5. Repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and rx_lane.sp |
| layout/ | the VCO's layout script, its plot and the wiring-capacitance report |
| channel/ | the coupled RLGC channel and its loss plot |
| benches/ | the blocks, lane, VCO band, vote coupling, logic and offsets benches, sweeps and plots |
| okapi/ | ngspice runner, bench transmitters, PRBS7, measurements, lane deck |
| model/ | the bit-by-bit link model, and the AMI model's parameters and comparison |
| ami/ | the IBIS-AMI receive model (C++), its .ami and .ibs files |
| rtl/ | SystemVerilog logic |
| flow/ | the logic's configuration, constraints and script for the kit's stock OpenROAD flow |
| tests/ | pytest tests, the cocotb cases (tests/logic), the Icarus benches (tests/rtl), planted faults (tests/faults), inputs written here (tests/cases) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes and plots |
