* digital pfd: refbuf and pfd on five reference cycles, fb aligned, late, early, aligned
.include header.spice
.include cells.spice
* The first edges come at start, after the pfd power-up reset (about 1 ns).
* The start-up case sets start=1n to put them inside that reset.
.param start=4n tstop=40n
.csparam tstop={tstop}

* supplies
Vrb vdd_rb 0 {vdd}
Vpf vdd_pf 0 {vdd}

* reference from 50 ohm, 100 ps edges, rising every 8 ns from start
Vref ref_s 0 PWL(0 0  950p 0  1.05n {vdd}  4.95n {vdd}
+ 5.05n 0  8.95n 0  9.05n {vdd}  12.95n {vdd}
+ 13.05n 0  16.95n 0  17.05n {vdd}  20.95n {vdd}
+ 21.05n 0  24.95n 0  25.05n {vdd}  28.95n {vdd}
+ 29.05n 0  32.95n 0  33.05n {vdd}  36.95n {vdd}
+ 37.05n 0) td={start-1n}
Rref ref_s ref_in 50

* fb from 50 ohm, 50 ps edges, aligned, 1 ns late, 1 ns early, then aligned twice
Vfb fb_s 0 PWL(0 0  975p 0  1.025n {vdd}  4.975n {vdd}
+ 5.025n 0  9.975n 0  10.025n {vdd}  13.975n {vdd}
+ 14.025n 0  15.975n 0  16.025n {vdd}  19.975n {vdd}
+ 20.025n 0  24.975n 0  25.025n {vdd}  28.975n {vdd}
+ 29.025n 0  32.975n 0  33.025n {vdd}  36.975n {vdd}
+ 37.025n 0) td={start-1n}
Rfb fb_s fb 50

Xrb ref_in ref vdd_rb 0 refbuf
Xpf ref fb up dn vdd_pf 0 pfd

* loads
Cup  up  0 10f
Cdn  dn  0 10f
Cref ref 0 10f

.save v(ref_in) v(ref) v(fb) v(up) v(dn) i(vrb) i(vpf)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&tstop
wrdata out.txt v(ref_in) v(ref) v(fb) v(up) v(dn) i(vrb) i(vpf)
quit
.endc
.end
