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
              └──► div4 ──► div2 (250 MHz), rx_clk (125 MHz) ──► logic (lock_detect)
 ref_in 125 MHz ──► refbuf ──► pfd                 ibias 50 µA ──► bias ──► every block
```

Every block is a hand-written SPICE subcircuit in spice/, one block a file, on the kit's devices
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim and the ESD diodes). spice/rx_lane.sp only wires them.

## 2. Results

Every figure below comes from the schematic: ngspice on the kit's models, with estimated wire loads
and the kit's own junction areas. They were made by `signoff run signoff/okapi.toml` on commit
9346820 in a clean clone, whose verdict was SIGNOFF OPEN. No block is drawn, and the model is not
built, so no figure comes from an extracted layout or from the model.

The lane rows of the specification are listed first. Each transient checks 127 bits of PRBS7 after
32 settling bits, with ngspice's devices silent, so it proves no error rate below that count.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| PRBS7 errors (prbs_typical, prbs_corners) | 0 | 0 | 0 | 0 | met |
| bits checked (prbs_bits) | at least 127 | 127 | 127 | 127 | met |
| slicer-input eye height (eye_height_slow) | at least 80 mVppd at ss_hot | 692 | 735 | 659 | met on the schematic; the VCO is not extracted yet |
| slicer-input eye width (eye_width_slow) | at least 0.55 UI at ss_hot | 0.90 | 0.90 | 0.90 | met on the schematic; the VCO is not extracted yet |
| energy | at most 12 pJ/bit at tt | 3.16 | 2.75 | 3.63 | met |
| 500 MHz in the band's fine range (vco_band_centre) | 0.25 to 0.75 | 0.54 | 0.42 | 0.51 | met |
| worst slicer offset of 8, 10 samples (slicer_offset) | at most 20 mV | 6 to 12 | | | met at tt |
| wrong bbpd votes, data 0.1 UI early and late (bbpd_votes) | 0 | 0 | 0 | 0 | met |
| bias and VCO start from idle (vco_start) | at most 1000 ns | 28 | 30 | 26 | met |
| model agreement, lock, wake, +1000 ppm, AMI, logic and flow rows | | | | | not built, in signoff/pending |

The lane also prints the figures of its start and its loop, listed below.

| Lane figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sampling margin (UI) | 0.355 | 0.344 | 0.350 |
| phase error at bit 32 (UI) | 0.096 | 0.106 | 0.102 |
| dither over the checked bits (UIpp) | 0.103 | 0.100 | 0.134 |
| frequency error at bit 32, 4-cycle mean (ppm) | 623 | 1015 | 3199 |
| start band and vctrl | 6, 0.611 V | 10, 0.548 V | 3, 0.601 V |

The plots in doc/ are the channel's loss (doc/channel_loss.png, from ngspice AC of
channel/channel.sp) and the tt eye (doc/eye_tt.png, from benches/plot_eye.py on commit 43a3ea6,
whose circuits are those of 9346820). The block figures are in doc/datasheet.rst.

The CPU time of each bench per corner, from the same run, is listed below against the budget.

| Bench | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| blocks | 194 s | 195 s | 199 s | 300 s |
| lane, start state and transient | 677 s | 504 s | 668 s | 600 s |
| offsets, per sample | 23 to 29 s | | | 60 s |

The whole `.ci/run` took about 16 minutes on 8 cores. The lane is over its CPU budget, and the
attempts to bring it down are recorded in doc/notes/lane.rst.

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
tests, the lock detector's Icarus test, and then `signoff run` on each configuration in signoff/.

## 4. Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys
with read_slang, Python 3.11 with the packages in requirements.txt, and the sign-off command
`signoff`. signoff judges every row of the specification at the three locked corners (tt, ss_hot,
ff_cold) and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, with its reason.

## 5. Repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and rx_lane.sp |
| channel/ | the coupled RLGC channel and its loss plot |
| benches/ | the blocks, lane and offsets benches, and plots |
| okapi/ | ngspice runner, bench transmitters, PRBS7, measurements, lane deck |
| rtl/ | SystemVerilog logic |
| tests/ | pytest tests, the Icarus test (tests/rtl), planted faults (tests/faults) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes and plots |
