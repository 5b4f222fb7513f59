Logic flow: okapi_logic through the stock OpenROAD flow
=======================================================

1. Design
---------

``flow/run.py`` takes ``okapi_logic`` from rtl/ to a routed and checked GDS with the kit's stock
OpenROAD-flow-scripts at ``$FLOW_HOME`` for the platform ihp-sg13g2. It calls the stock
Makefile with ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
NUM_CORES=2 finish drc``, from build/flow, so every result, report, log and temporary file of the
run lands there and nothing is written into ``$FLOW_HOME``. It empties build/flow first, reads
the flow's own reports, and prints its figures as ``name = value`` lines. A missing or unreadable
report, an unparsed line where a number is expected, or a stopped flow ends it with exit 1 and
a message. ``make flow`` runs it, and signoff/okapi.toml runs it as the command bench flow, with
no corners because the flow times its slow and fast Liberty corners itself.

The files in flow/ are listed below.

=================== =============================================================================
File                Contents
=================== =============================================================================
config.mk           the design's ORFS configuration (Section 2)
constraint.sdc      clocks, port budgets, derate and crossings (Section 3)
make_tracks.tcl     routing tracks on the cells' grid
fastroute.tcl       global routing layers and their capacity adjustment
corner_reports.tcl  finish-stage timing report of each corner (POST_FINAL_REPORT_TCL)
reports.py          readers of the flow's reports, tested in tests/test_flow.py
run.py              the script
=================== =============================================================================

The RTL is read in the compile order of ``tests/rtl/rtl_files.txt`` through Yosys's built-in
read_slang, which the stock flow selects with ``SYNTH_HDL_FRONTEND = slang``. The flow's
``make lvs`` fails as installed and is not run.

2. Flow settings
----------------

The settings that differ from the platform's defaults are listed below.

======================= ============================== ==========================================
Variable                Value                          Reason
======================= ============================== ==========================================
CORNERS                 slow fast                      repair and report at both Liberty corners
HOLD_SLACK_MARGIN       0.1 ns                         hold repair keeps margin after routing
ABC_CLOCK_PERIOD_IN_PS  5000                           the faster clock (rx_clk)
CORE_UTILIZATION        40 %
PLACE_DENSITY           0.60
CTS_CLUSTER_SIZE        8                              Liberty's fanout limit of 8 holds on clocks
CTS_BUF_DISTANCE        100 µm                         buffers the root's long wires
MAKE_TRACKS             0.48 µm in x, 0.42 µm in y     tracks on the cells' grid, Metal1 to Metal5
FASTROUTE_TCL           layer adjustment 0.3           Metal2 to Metal5
FILL_CELLS              sg13g2_fill_1, sg13g2_fill_2   no decap cells
POST_FINAL_REPORT_TCL   flow/corner_reports.tcl        one timing report for each corner
======================= ============================== ==========================================

The stock flow supports CORNERS in this version. ``read_liberty.tcl`` defines the corners and
reads SLOW_LIB_FILES (1.08 V, 125 °C) and FAST_LIB_FILES (1.32 V, −40 °C) into them, and
placement, clock tree and routing repair then see both. Its own finish report (6_finish.rpt)
gives the worst slack over both corners in one figure, so corner_reports.tcl writes one report
for each corner (6_finish_slow.rpt and 6_finish_fast.rpt) with ``report_checks -scenes``. Both
come after the final RC extraction (OpenRCX) of the routed layout.

The platform has no derate file, which load.tcl would otherwise source, so the 5 % derate is
``set_timing_derate -early 0.95`` and ``-late 1.05`` in the SDC. It applies to cell and net
delays of clock and data paths alike, and write_sdc carries it into every stage's SDC up to
6_final.sdc. In the reports the launch clock buffers are 10.5 % slower than the same buffers on
the capture side (1.05 / 0.95), and the common part of the tree is credited back as clock
reconvergence pessimism.

3. Constraints
--------------

3.1 Clocks
~~~~~~~~~~

The logic has two unrelated clock domains, given below.

========= ========= ====================================================================
Clock     Period    Source
========= ========= ====================================================================
ref_clk   8.0 ns    125 MHz reference from refbuf
rx_clk    5.0 ns    VCO divided by four, 125 MHz at lock, up to 200 MHz at the top band
========= ========= ====================================================================

rx_clk is timed at 5 ns, because the band search counts it at the top of the VCO range
(1.6 × 500 MHz at vc_mid), and its Gray counts must hold there. Every other rx_clk path is then
timed faster than it runs at lock.

3.2 Ports
~~~~~~~~~

The register bus is written on the rising edge of ref_clk, and every output comes from ref_clk
registers, through the read multiplexer for reg_rdata. Each side of the block boundary takes
30 % of the ref_clk period (2.4 ns), with a minimum delay of 0. The demux changes rx_data a
quarter period after every rx_clk edge (2 ns at lock). rx_data therefore has input delays on
both edges of rx_clk of a quarter period, with 0.5 ns either side for the difference between
the demux's and div4's clock-to-out. Every input is driven by sg13g2_buf_4 and every output
loads 10 fF.

rst_n clears every ref_clk register directly, and the logic has no synchroniser of its own for
it on ref_clk. Its release is therefore timed as a ref_clk input, and the integration must
release rst_n from a ref_clk register.

3.3 Crossings
~~~~~~~~~~~~~

Every path between ref_clk and rx_clk ends in a two-flop synchroniser, a Gray count or data
bundled with a synchronised toggle, or starts at the rate register, which only changes while
the rx_clk domain is held in reset (doc/notes/rtl.rst, Section 8). Both directions have
``set_max_delay 5.0 -ignore_clock_latency``, the shorter period, which keeps the skew of each
Gray count below one rx_clk period and each bundled word within one period of its receiving
clock, and ``set_false_path -hold``. No clock group and no full false path is set.

4. Figures
----------

Each figure is read from one of the flow's reports, as listed below. The reports lie in
build/flow/reports/ihp-sg13g2/okapi_logic/base and the logs in
build/flow/logs/ihp-sg13g2/okapi_logic/base.

========================= ========================================================================
Figure                    Source
========================= ========================================================================
drc_errors                violations in the router's final DRC report (5_route_drc.rpt, which must
                          agree with the router's last count in 5_2_route.log), plus markers of
                          the KLayout deck's layout rules on 6_final.gds (6_drc.lyrdb)
antenna_violations        nets of the last antenna check after routing (5_2_route.log), which
                          must agree with the nets listed in drt_antennas.log
setup_slack_ns            worst max-path slack of 6_finish_slow.rpt and 6_finish_fast.rpt
hold_slack_ns             worst min-path slack of the same two reports
density_errors            markers of the deck's density and coverage rules, not in drc_errors
cell_count, area_um2      standard cells without fillers, and their area (6_report.json)
die_area_um2              die area (6_report.json)
cpu_flow_s, wall_flow_s   CPU time of the script and of every process it waited for, wall time
========================= ========================================================================

The setup figures include recovery checks and the max-delay bounds of the crossings, and the
hold figures include removal checks. The deck's density rules (global density and coverage of
Activ, Metal1 to Metal5 and the top metals) judge a filled chip, and the block carries no fill,
so they are printed apart and left to the chip's fill.

5. Results
----------

The figures below come from a hand run of ``python3 flow/run.py`` on commit 008db2a, which has
the half-rate mode in the logic. It ran the stock flow with two threads. The slacks are from the
routed layout with OpenRCX parasitics and the kit's Liberty. signoff did not judge this run. The
CI run of 5da3e4a, whose figures it replaces here, met the rows flow_drc, flow_antenna,
flow_setup and flow_hold.

=============================== ========= ========= =========
Figure                          slow      fast      worst
=============================== ========= ========= =========
setup slack (ns)                0.542     0.737     0.542
hold slack (ns)                 0.249     0.104     0.104
=============================== ========= ========= =========

The worst setup path runs in rx_clk at the slow corner, at the 5 ns period, from the captured
word through the misprediction count into the checker's registered count (capture.word[6] to
prbs.counted[3]), which the word's valid flag now also gates. The error sum, the worst path of
the run of 5da3e4a at 0.610 ns, follows at 0.581 ns (prbs.errors[0] to prbs.errors[2]). The same
path into the error sum had 0.093 ns in the run of 312e4c7, before the count was registered
first (doc/notes/rtl.rst, Section 11). The worst hold path is the ref_clk synchroniser of the
lock detector's Gray count at the fast corner (lock.vco_counter.gray_meta[13] to
gray_sync[13]). The rate register's paths into the rx_clk domain keep 2.850 ns (slow) and
4.160 ns (fast) of slack against the 5 ns bound of the crossings.

The other figures of the same run are given below.

=============================== ========================================================
Figure                          Value
=============================== ========================================================
router DRC violations           0 (712 after the first logged pass, 0 after the seventh)
KLayout layout-rule markers     0
KLayout density markers         14
antenna violations              0 nets, after one diode inserted between routing rounds
standard cells                  2636, of which 405 flip-flops
cell area                       44,990 µm²
die                             126,185 µm²
CPU time                        563 s (cpu_flow_s), 356 s of wall time
=============================== ========================================================

The 14 density markers are the global density and the coverage of Activ, Metal1 to Metal5,
TopMetal1 and TopMetal2. They are left to the fill of the chip. By hand on the first run's
6_final.odb, ``check_setup -verbose`` reported nothing (no unconstrained endpoint, no unclocked
register, no loop), and ``report_check_types`` found no slew, capacitance or fanout violator
at either corner. Those two checks were not repeated on this run. Its own 6_finish.rpt counts
no slew, fanout, capacitance, setup or hold violation.

In the run of 312e4c7 the flow took 1226 CPU seconds, over the 15 CPU minutes that the
architecture budgets for it. The CI run of 5da3e4a took 727 beside the other benches, and the
hand run above took 563 on a machine shared with other work.

6. Closing attempts
-------------------

The first run met every row, so nothing was changed to close timing. Two runs tried to lower
the density markers and the run time, and neither was kept.

1. ``USE_FILL = 1`` (the flow's metal fill on the routed run). The density markers fell from 14
   to 9, and the global density of Metal1 to Metal4, the coverage of Metal1 to Metal3 and both
   Activ rules still failed, since the flow fills no Activ. The slacks did not move.
2. ``CORE_UTILIZATION = 30`` and ``PLACE_DENSITY = 0.50``. The router needed seven passes (756
   violations after the first), and the run took 1180 s of CPU without the KLayout deck,
   against about 1176 s for the same steps at 40 %.

7. Failure under a parallel make
--------------------------------

When ``make test`` first ran the tests and both configurations with ``make -j``, the flow
stopped within 3 s with no rule for 2_1_floorplan.sdc. The flow's own make had taken
MAKEFLAGS and the jobserver of the outer make, whose jobserver is a named pipe that any child
can reach, and ran the stock targets in parallel, which they do not allow. flow/run.py now
drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the flow's environment, and the
Makefile starts each ``signoff run`` without them. A hand run with MAKEFLAGS=-j4 then passed
the floorplan, and the clean-clone run of ee54799 routed the logic (1186 CPU s, 821 s of wall
time).
