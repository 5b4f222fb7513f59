* slicer offsets, eight slicers on a -80 to 80 mV staircase (sweep=-1 runs it down)
.include header.spice
.include cells.spice
.param sweep=1

* supplies and input common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 0.85

* clock with 50 ps edges, rising vdd/2 crossing at 1 ns + k * 2 ns
Vck ck0 0 PULSE(0 {vdd} 975p 50p 50p 0.95n 2n)

* staircase, level k held from 0.5 ns before clock edge k
* Steps are 5 mV beyond 30 mV and 2 mV within. Each step falls in the middle of the
* clock-low phase.
Vdiff diff 0 PWL(0 -80m
+ 2.5n    -80m  2.52n   -75m
+ 4.5n    -75m  4.52n   -70m
+ 6.5n    -70m  6.52n   -65m
+ 8.5n    -65m  8.52n   -60m
+ 10.5n   -60m  10.52n  -55m
+ 12.5n   -55m  12.52n  -50m
+ 14.5n   -50m  14.52n  -45m
+ 16.5n   -45m  16.52n  -40m
+ 18.5n   -40m  18.52n  -35m
+ 20.5n   -35m  20.52n  -30m
+ 22.5n   -30m  22.52n  -28m
+ 24.5n   -28m  24.52n  -26m
+ 26.5n   -26m  26.52n  -24m
+ 28.5n   -24m  28.52n  -22m
+ 30.5n   -22m  30.52n  -20m
+ 32.5n   -20m  32.52n  -18m
+ 34.5n   -18m  34.52n  -16m
+ 36.5n   -16m  36.52n  -14m
+ 38.5n   -14m  38.52n  -12m
+ 40.5n   -12m  40.52n  -10m
+ 42.5n   -10m  42.52n  -8m
+ 44.5n   -8m   44.52n  -6m
+ 46.5n   -6m   46.52n  -4m
+ 48.5n   -4m   48.52n  -2m
+ 50.5n   -2m   50.52n  0m
+ 52.5n   0m    52.52n  2m
+ 54.5n   2m    54.52n  4m
+ 56.5n   4m    56.52n  6m
+ 58.5n   6m    58.52n  8m
+ 60.5n   8m    60.52n  10m
+ 62.5n   10m   62.52n  12m
+ 64.5n   12m   64.52n  14m
+ 66.5n   14m   66.52n  16m
+ 68.5n   16m   68.52n  18m
+ 70.5n   18m   70.52n  20m
+ 72.5n   20m   72.52n  22m
+ 74.5n   22m   74.52n  24m
+ 76.5n   24m   76.52n  26m
+ 78.5n   26m   78.52n  28m
+ 80.5n   28m   80.52n  30m
+ 82.5n   30m   82.52n  35m
+ 84.5n   35m   84.52n  40m
+ 86.5n   40m   86.52n  45m
+ 88.5n   45m   88.52n  50m
+ 90.5n   50m   90.52n  55m
+ 92.5n   55m   92.52n  60m
+ 94.5n   60m   94.52n  65m
+ 96.5n   65m   96.52n  70m
+ 98.5n   70m   98.52n  75m
+ 100.5n  75m   100.52n 80m)
Einp inp cm diff 0 {0.5*sweep}
Einn inn cm diff 0 {-0.5*sweep}

* slicers, one clock resistor each so that no clock kickback reaches another slicer
* Element order sets the mismatch draws of each sample, so it must stay as it is.
Rck0 ck0 clk0 200
X0 inp inn clk0 q0 qb0 vdd vss slicer
Cq0 q0 0 {5f + wire*5f}
Cqb0 qb0 0 {5f + wire*5f}
Rck1 ck0 clk1 200
X1 inp inn clk1 q1 qb1 vdd vss slicer
Cq1 q1 0 {5f + wire*5f}
Cqb1 qb1 0 {5f + wire*5f}
Rck2 ck0 clk2 200
X2 inp inn clk2 q2 qb2 vdd vss slicer
Cq2 q2 0 {5f + wire*5f}
Cqb2 qb2 0 {5f + wire*5f}
Rck3 ck0 clk3 200
X3 inp inn clk3 q3 qb3 vdd vss slicer
Cq3 q3 0 {5f + wire*5f}
Cqb3 qb3 0 {5f + wire*5f}
Rck4 ck0 clk4 200
X4 inp inn clk4 q4 qb4 vdd vss slicer
Cq4 q4 0 {5f + wire*5f}
Cqb4 qb4 0 {5f + wire*5f}
Rck5 ck0 clk5 200
X5 inp inn clk5 q5 qb5 vdd vss slicer
Cq5 q5 0 {5f + wire*5f}
Cqb5 qb5 0 {5f + wire*5f}
Rck6 ck0 clk6 200
X6 inp inn clk6 q6 qb6 vdd vss slicer
Cq6 q6 0 {5f + wire*5f}
Cqb6 qb6 0 {5f + wire*5f}
Rck7 ck0 clk7 200
X7 inp inn clk7 q7 qb7 vdd vss slicer
Cq7 q7 0 {5f + wire*5f}
Cqb7 qb7 0 {5f + wire*5f}

.save v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* tstep is also the step limit, 50 ps moves the offsets by at most 0.5 mV against 5 ps
* The run stops 0.1 ns after the last decision is read (edge 50 plus 1.4 ns).
tran 50p 102.5n
wrdata out.txt v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
quit
.endc
.end
