* slicer aperture trials, data steps of slicer_aperture_data.spice against the clock
.include header.spice
.include cells.spice
.param tstop=73n
.csparam tstop={tstop}

* supplies and input common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 0.85

* clock from 200 ohm, 50 ps edges, rising vdd/2 crossing at 1 ns + k * 2 ns
Vck ck0 0 PULSE(0 {vdd} 975p 50p 50p 950p 2n)
Rck ck0 clk 200

* differential data steps of +-10 mV from the trial include
.include slicer_aperture_data.spice
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* slicer with its output loads
X1 inp inn clk q qb vdd vss slicer
Cq q 0 {5f + wire*5f}
Cqb qb 0 {5f + wire*5f}

.save v(clk) v(q) v(qb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p $&tstop
wrdata out.txt v(clk) v(q) v(qb)
quit
.endc
.end
