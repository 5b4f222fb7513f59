* ---------------------------------------------------------------------------
* div4.sp  divide-by-four with reset and phase dummies
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt div4_inv a y vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1   $ size set by caller
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   $ 2x nmos for equal edges
.ends div4_inv

* Phase input buffer, same as the one in retime. ph1..ph7 get one each as a
* dummy, so ph0 is loaded no more than the other phases.
.subckt div4_ckbuf ph ck vdd vss
Xa ph  ckn vdd vss div4_inv wn=0.5u wp=1u   $ small input load on the phase
Xb ckn ck  vdd vss div4_inv wn=1.5u wp=3u   $ same as retime buffer
Cw_ckn ckn vss {wire*2f}
.ends div4_ckbuf

* Static master-slave flop, rising edge, asynchronous reset to q = 0.
* rst forces the master output and the slave output through a nand and a
* nor, and the clocked keepers hold the reset state on both clock levels.
.subckt div4_dffr d clk rst rstb q vdd vss
XMc1 clkb clk  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ local clock, one load per flop
XMc2 clkb clk  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMc3 clki clkb vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives two gates and two keepers
XMc4 clki clkb vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1

* master, open while clk low, mb = nand(m, rstb)
XM1  m    clkb d    vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ passes d within 30 ps
XM2  m    clki d    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XM3  mb   m    n3   vss sg13_lv_nmos w=0.6u  l=0.13u ng=1   $ series pair, 2x a single gate
XM3r n3   rstb vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
XM4  mb   m    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ parallel pair
XM4r mb   rstb vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM5  k1   mb   vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM6  m    clkb k1   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM7  m    clki k2   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8  k2   mb   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, open while clk high, q = nor(s, rst)
XM9  s    clki mb   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as master gate
XM10 s    clkb mb   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XM11 q    s    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ output buffer and feedback
XM11r q   rst  vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM12 p12  s    vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ series pair, 4x nmos
XM12r q   rst  p12  vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XM13 k3   q    vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM14 s    clki k3   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM15 s    clkb k4   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 k4   q    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends div4_dffr

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

.subckt div4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rst div2 rx_clk vdd vss

* phase buffer and dummies
Xb0 ph0 ck  vdd vss div4_ckbuf
Xb1 ph1 ck1 vdd vss div4_ckbuf
Xb2 ph2 ck2 vdd vss div4_ckbuf
Xb3 ph3 ck3 vdd vss div4_ckbuf
Xb4 ph4 ck4 vdd vss div4_ckbuf
Xb5 ph5 ck5 vdd vss div4_ckbuf
Xb6 ph6 ck6 vdd vss div4_ckbuf
Xb7 ph7 ck7 vdd vss div4_ckbuf
Cw_ck ck vss {wire*3f}

* reset
Xr1 rst  rstb vdd vss div4_inv wn=0.5u wp=1u   $ light load on the logic output
Xr2 rstb rsti vdd vss div4_inv wn=0.5u wp=1u   $ two flops
Cw_rst rsti vss {wire*5f}

* divide by two, 250 MHz
Xd1 t1 ck rsti rstb q1 vdd vss div4_dffr
Xt1 q1   t1    vdd vss div4_inv wn=0.3u wp=0.6u   $ toggle feedback only
Xo1 q1   div2n vdd vss div4_inv wn=0.5u wp=1u
Xo2 div2n div2 vdd vss div4_inv wn=2u wp=4u       $ demux, second stage, logic and wire
Cw_div2 div2 vss {wire*30f}

* divide by two again, 125 MHz, clocked by the buffered div2
Xd2 t2 div2 rsti rstb q2 vdd vss div4_dffr
Xt2 q2   t2     vdd vss div4_inv wn=0.3u wp=0.6u  $ toggle feedback only
Xo3 q2   rxclkn vdd vss div4_inv wn=0.5u wp=1u
Xo4 rxclkn rx_clk vdd vss div4_inv wn=2u wp=4u    $ logic clock tree input and wire
Cw_rx_clk rx_clk vss {wire*30f}
.ends div4
