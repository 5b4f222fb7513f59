* digital divider: div4 and demux on bench phases, reset asserted twice
.include header.spice
.include cells.spice

* supplies
Vdv vdd_dv 0 {vdd}
Vdm vdd_dm 0 {vdd}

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

* reset from 1 kohm
* It is held from the start, released at 1.6 ns and asserted again at
* 12.5 ns, while div2 and rx_clk are both high.
Vrst rst_s 0 PWL(0 {vdd}  1.55n {vdd}  1.65n 0  12.45n 0  12.55n {vdd})
Rrst rst_s rst 1k

Xdv ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rst div2 rx_clk vdd_dv 0 div4

* retimed words from 1 kohm
* Words 1011 0100 1101 0010 1001 0110 change 0.35 ns after ph3, as the
* retime outputs do.
Vd0 ds0 0 PWL(0 {vdd}  4.05n {vdd}  4.15n 0  6.05n 0
+ 6.15n {vdd}  8.05n {vdd}  8.15n 0  10.05n 0
+ 10.15n {vdd}  12.05n {vdd}  12.15n 0)
Vd1 ds1 0 PWL(0 0  4.05n 0  4.15n {vdd}  6.05n {vdd}
+ 6.15n {vdd}  8.05n {vdd}  8.15n 0  10.05n 0
+ 10.15n 0  12.05n 0  12.15n {vdd})
Vd2 ds2 0 PWL(0 {vdd}  4.05n {vdd}  4.15n 0  6.05n 0
+ 6.15n 0  8.05n 0  8.15n {vdd}  10.05n {vdd}
+ 10.15n 0  12.05n 0  12.15n {vdd})
Vd3 ds3 0 PWL(0 {vdd}  4.05n {vdd}  4.15n 0  6.05n 0
+ 6.15n {vdd}  8.05n {vdd}  8.15n 0  10.05n 0
+ 10.15n {vdd}  12.05n {vdd}  12.15n 0)
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k

Xdm d0 d1 d2 d3 div2 rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 vdd_dm 0 demux

* output loads
Clr0  rx0    0 5f
Clr1  rx1    0 5f
Clr2  rx2    0 5f
Clr3  rx3    0 5f
Clr4  rx4    0 5f
Clr5  rx5    0 5f
Clr6  rx6    0 5f
Clr7  rx7    0 5f
Cldiv rx_clk 0 5f

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(rst) v(div2) v(rx_clk)
.save v(rx0) v(rx1) v(rx2) v(rx3) v(rx4) v(rx5) v(rx6) v(rx7)
.save i(vdv) i(vdm) i(vph0) i(vph1) i(vph2) i(vph3) i(vph4) i(vph5) i(vph6) i(vph7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 14n
wrdata out.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(rst) v(div2) v(rx_clk)
+ v(rx0) v(rx1) v(rx2) v(rx3) v(rx4) v(rx5) v(rx6) v(rx7)
+ i(vdv) i(vdm) i(vph0) i(vph1) i(vph2) i(vph3) i(vph4) i(vph5) i(vph6) i(vph7)
quit
.endc
.end
