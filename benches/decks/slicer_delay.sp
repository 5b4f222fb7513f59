* slicer clock-to-q delay and power, fixed level pattern at one input common mode
.include header.spice
.include cells.spice
.param vcm=0.85

* supplies and input common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}

* clock from 200 ohm, 50 ps edges, rising vdd/2 crossing at 1 ns + k * 2 ns
Vck ck0 0 PULSE(0 {vdd} 975p 50p 50p 950p 2n)
Rck ck0 clk 200

* differential data, level k held from 0.5 ns before clock edge k
* Pattern -200, 20, -20, 200, -200, 5, -5, 5 mV applies each amplitude with both
* signs, each time from the opposite stored decision.
Vdiff diff 0 PWL(0 -0.2
+ 2.5n  -0.2    2.52n  0.02
+ 4.5n  0.02    4.52n  -0.02
+ 6.5n  -0.02   6.52n  0.2
+ 8.5n  0.2     8.52n  -0.2
+ 10.5n -0.2    10.52n 0.005
+ 12.5n 0.005   12.52n -0.005
+ 14.5n -0.005  14.52n 0.005)
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* slicer with its output loads
X1 inp inn clk q qb vdd vss slicer
Cq q 0 {5f + wire*5f}
Cqb qb 0 {5f + wire*5f}

.save v(clk) v(q) v(qb) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 17n
wrdata out.txt v(clk) v(q) v(qb) i(vdd)
quit
.endc
.end
