* digital votes: eight slicers, retime and bbpd on bench phases and skewed data
.include header.spice
.include cells.spice

* supplies
Vdd vdd    0 {vdd}
Vrt vdd_rt 0 {vdd}
Vpd vdd_pd 0 {vdd}

* eight phases from 50 ohm, 50 ps edges, ph0 crossing at 1 ns
Vph0 phs0 0 PULSE(0 {vdd} 975p  50p 50p 950p 2n)
Vph1 phs1 0 PULSE(0 {vdd} 1.225n 50p 50p 950p 2n)
Vph2 phs2 0 PULSE(0 {vdd} 1.475n 50p 50p 950p 2n)
Vph3 phs3 0 PULSE(0 {vdd} 1.725n 50p 50p 950p 2n)
Vph4 phs4 0 PULSE(0 {vdd} 1.975n 50p 50p 950p 2n)
Vph5 phs5 0 PULSE(0 {vdd} 2.225n 50p 50p 950p 2n)
Vph6 phs6 0 PULSE(0 {vdd} 2.475n 50p 50p 950p 2n)
Vph7 phs7 0 PULSE(0 {vdd} 2.725n 50p 50p 950p 2n)
Rph0 phs0 ph0 50
Rph1 phs1 ph1 50
Rph2 phs2 ph2 50
Rph3 phs3 ph3 50
Rph4 phs4 ph4 50
Rph5 phs5 ph5 50
Rph6 phs6 ph6 50
Rph7 phs7 ph7 50

* data 0101 0011 0110 1010 0110, 200 mVppd about 0.85 V, from 50 ohm per side
* Bits 0 to 8 start 50 ps early and the rest 50 ps late, so the bbpd
* votes up in periods 0 and 1 and dn in periods 2 and 3.
Vinp inp_s 0 PWL(0 0.8  1.16n 0.8  1.24n 0.9  1.66n 0.9
+ 1.74n 0.8  2.16n 0.8  2.24n 0.9  2.66n 0.9
+ 2.74n 0.8  3.16n 0.8  3.24n 0.8  3.66n 0.8
+ 3.74n 0.9  4.16n 0.9  4.24n 0.9  4.66n 0.9
+ 4.74n 0.8  5.26n 0.8  5.34n 0.9  5.76n 0.9
+ 5.84n 0.9  6.26n 0.9  6.34n 0.8  6.76n 0.8
+ 6.84n 0.9  7.26n 0.9  7.34n 0.8  7.76n 0.8
+ 7.84n 0.9  8.26n 0.9  8.34n 0.8  8.76n 0.8
+ 8.84n 0.8  9.26n 0.8  9.34n 0.9  9.76n 0.9
+ 9.84n 0.9  10.26n 0.9  10.34n 0.8)
Vinn inn_s 0 PWL(0 0.9  1.16n 0.9  1.24n 0.8  1.66n 0.8
+ 1.74n 0.9  2.16n 0.9  2.24n 0.8  2.66n 0.8
+ 2.74n 0.9  3.16n 0.9  3.24n 0.9  3.66n 0.9
+ 3.74n 0.8  4.16n 0.8  4.24n 0.8  4.66n 0.8
+ 4.74n 0.9  5.26n 0.9  5.34n 0.8  5.76n 0.8
+ 5.84n 0.8  6.26n 0.8  6.34n 0.9  6.76n 0.9
+ 6.84n 0.8  7.26n 0.8  7.34n 0.9  7.76n 0.9
+ 7.84n 0.8  8.26n 0.8  8.34n 0.9  8.76n 0.9
+ 8.84n 0.9  9.26n 0.9  9.34n 0.8  9.76n 0.8
+ 9.84n 0.8  10.26n 0.8  10.34n 0.9)
Rinp inp_s inp 50
Rinn inn_s inn 50

* data and edge slicers
Xsd0 inp inn ph0 qd0 qbd0 vdd 0 slicer
Xse0 inp inn ph1 qe0 qbe0 vdd 0 slicer
Xsd1 inp inn ph2 qd1 qbd1 vdd 0 slicer
Xse1 inp inn ph3 qe1 qbe1 vdd 0 slicer
Xsd2 inp inn ph4 qd2 qbd2 vdd 0 slicer
Xse2 inp inn ph5 qe2 qbe2 vdd 0 slicer
Xsd3 inp inn ph6 qd3 qbd3 vdd 0 slicer
Xse3 inp inn ph7 qe3 qbe3 vdd 0 slicer

* retime and bbpd
Xrt qd0 qd1 qd2 qd3 qe0 qe1 qe2 qe3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk vdd_rt 0 retime
Xpd d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk 0 up0 up1 up2 up3 dn0 dn1 dn2 dn3
+ vdd_pd 0 bbpd

* demux inputs and vote loads
Cld0 d0  0 10f
Cld1 d1  0 10f
Cld2 d2  0 10f
Cld3 d3  0 10f
Clu0 up0 0 10f
Clu1 up1 0 10f
Clu2 up2 0 10f
Clu3 up3 0 10f
Cln0 dn0 0 10f
Cln1 dn1 0 10f
Cln2 dn2 0 10f
Cln3 dn3 0 10f

.save v(vote_clk) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.save v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3) v(d0)
.save v(xpd.xs0.up_d) v(xpd.xs0.dn_d) v(xpd.xs1.up_d) v(xpd.xs1.dn_d)
.save v(xpd.xs2.up_d) v(xpd.xs2.dn_d) v(xpd.xs3.up_d) v(xpd.xs3.dn_d)
.save i(vrt) i(vpd) i(vph0) i(vph1) i(vph2) i(vph3) i(vph4) i(vph5) i(vph6) i(vph7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* the last checked vote window closes near 13.1 ns at ss_hot
tran 10p 13.4n
wrdata out.txt v(vote_clk) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3) v(d0)
+ v(xpd.xs0.up_d) v(xpd.xs0.dn_d) v(xpd.xs1.up_d) v(xpd.xs1.dn_d)
+ v(xpd.xs2.up_d) v(xpd.xs2.dn_d) v(xpd.xs3.up_d) v(xpd.xs3.dn_d)
+ i(vrt) i(vpd) i(vph0) i(vph1) i(vph2) i(vph3) i(vph4) i(vph5) i(vph6) i(vph7)
quit
.endc
.end
