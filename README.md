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

RESULTS_TABLE

## 3. Commands

On a fresh machine with the tools of Section 4, the lane runs at the typical corner with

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
