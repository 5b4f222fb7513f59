* ---------------------------------------------------------------------------
* retime.sp  slicer outputs brought to one phase
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt retime_inv a y vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1   $ size set by caller
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   $ 2x nmos for equal edges
.ends retime_inv

* Static master-slave flop, rising edge of clk. clkb comes from the shared
* clock driver. The keepers are clocked inverters, so they never fight the
* transmission gates.
.subckt retime_dff d clk clkb q vdd vss
* master, open while clk low
XM1  m    clkb d    vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ passes d within 30 ps
XM2  m    clk  d    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XM3  mb   m    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives slave gate only
XM4  mb   m    vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM5  k1   mb   vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM6  m    clkb k1   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM7  m    clk  k2   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8  k2   mb   vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, open while clk high
XM9  s    clk  mb   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ as master gate
XM10 s    clkb mb   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XM11 q    s    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1   $ fan-out of three gates and wire
XM12 q    s    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
XM13 k3   q    vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM14 s    clk  k3   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM15 s    clkb k4   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 k4   q    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends retime_dff

* Phase input buffer. Every phase gets one, used or not, so the eight
* phases see the same gate load.
.subckt retime_ckbuf ph ck vdd vss
Xa ph  ckn vdd vss retime_inv wn=0.5u wp=1u   $ small input load on the phase
Xb ckn ck  vdd vss retime_inv wn=1.5u wp=3u   $ nine flops and their clkb driver
Cw_ckn ckn vss {wire*2f}
.ends retime_ckbuf

* ---------------------------------------------------------------------------
* Retime
* ---------------------------------------------------------------------------

* Timing budget. Slicer outputs change 0.1 to 0.3 ns after their clock and
* hold for 2 ns. Times are in ns from ph0, margins before clock buffering.
*
*   sample   slicer clock   valid window   captured on   setup   hold
*   d0       ph0  0.00      0.30  2.10     ph6  1.50     1.20    0.60
*   e0       ph1  0.25      0.55  2.35     ph6  1.50     0.95    0.85
*   d1       ph2  0.50      0.80  2.60     ph6  1.50     0.70    1.10
*   e1       ph3  0.75      1.05  2.85     ph6  1.50     0.45    1.35
*   d2       ph4  1.00      1.30  3.10     ph3  2.75     1.45    0.35
*   e2       ph5  1.25      1.55  3.35     ph3  2.75     1.20    0.60
*   d3       ph6  1.50      1.80  3.60     ph3  2.75     0.95    0.85
*   e3       ph7  1.75      2.05  3.85     ph3  2.75     0.70    1.10
*   d4       ph0  2.00      2.30  4.10     ph3  2.75     0.45    1.35
*   held     ph6  1.50      1.75  3.75     ph3  2.75     1.00    1.00
*
* The phase buffer and flop clock take 0.1 ns (ff_cold) to 0.2 ns (ss_hot),
* which adds to setup and takes from hold. The tightest check is the hold
* of d2 at ff_cold, about 0.25 ns. All nine outputs change together 0.25 to
* 0.5 ns after ph3 and hold for 2 ns. vote_clk is ph6 buffered and held back
* a further 0.08 ns (ff_cold) to 0.15 ns (ss_hot), so the last input change of
* the bbpd's vote registers comes at least 0.22 ns before it.

.subckt retime qd0 qd1 qd2 qd3 qe0 qe1 qe2 qe3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk vdd vss

* phase buffers
Xb0 ph0 ck0 vdd vss retime_ckbuf
Xb1 ph1 ck1 vdd vss retime_ckbuf
Xb2 ph2 ck2 vdd vss retime_ckbuf
Xb3 ph3 ck3 vdd vss retime_ckbuf
Xb4 ph4 ck4 vdd vss retime_ckbuf
Xb5 ph5 ck5 vdd vss retime_ckbuf
Xb6 ph6 ck6 vdd vss retime_ckbuf
Xb7 ph7 ck7 vdd vss retime_ckbuf
Xk3 ck3 ck3b vdd vss retime_inv wn=1.5u wp=3u   $ nine flops
Xk6 ck6 ck6b vdd vss retime_inv wn=1u wp=2u     $ four flops
Cw_ck3 ck3 vss {wire*15f}
Cw_ck3b ck3b vss {wire*15f}
Cw_ck6 ck6 vss {wire*10f}
Cw_ck6b ck6b vss {wire*8f}

* first half of the period, held on ph6
Xa0 qd0 ck6 ck6b hd0 vdd vss retime_dff
Xa1 qe0 ck6 ck6b he0 vdd vss retime_dff
Xa2 qd1 ck6 ck6b hd1 vdd vss retime_dff
Xa3 qe1 ck6 ck6b he1 vdd vss retime_dff

* all nine on ph3
Xf0 hd0 ck3 ck3b d0 vdd vss retime_dff
Xf1 he0 ck3 ck3b e0 vdd vss retime_dff
Xf2 hd1 ck3 ck3b d1 vdd vss retime_dff
Xf3 he1 ck3 ck3b e1 vdd vss retime_dff
Xf4 qd2 ck3 ck3b d2 vdd vss retime_dff
Xf5 qe2 ck3 ck3b e2 vdd vss retime_dff
Xf6 qd3 ck3 ck3b d3 vdd vss retime_dff
Xf7 qe3 ck3 ck3b e3 vdd vss retime_dff
Xf8 qd0 ck3 ck3b d4 vdd vss retime_dff
Cw_out0 d0 vss {wire*8f}
Cw_out1 d1 vss {wire*8f}
Cw_out2 d2 vss {wire*8f}
Cw_out3 d3 vss {wire*8f}
Cw_out4 d4 vss {wire*5f}
Cw_oute0 e0 vss {wire*5f}
Cw_oute1 e1 vss {wire*5f}
Cw_oute2 e2 vss {wire*5f}
Cw_oute3 e3 vss {wire*5f}

* Vote clock for bbpd. Four more inverters than the buffer needs hold it back by
* 0.08 to 0.15 ns, the setup time that the bbpd's rate multiplexers take.
Xv1 ck6  vcn1     vdd vss retime_inv wn=0.5u wp=1u   $ light load on ck6
Xv2 vcn1 vcn2     vdd vss retime_inv wn=0.5u wp=1u   $ delay, minimum
Xv3 vcn2 vcn3     vdd vss retime_inv wn=0.5u wp=1u
Xv4 vcn3 vcn4     vdd vss retime_inv wn=0.5u wp=1u
Xv5 vcn4 vcn      vdd vss retime_inv wn=0.5u wp=1u
Xv6 vcn  vote_clk vdd vss retime_inv wn=1.5u wp=3u   $ eight bbpd flop clocks
Cw_vote vote_clk vss {wire*15f}
.ends retime
