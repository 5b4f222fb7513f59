* ---------------------------------------------------------------------------
* demux.sp  1:2 demultiplexer, 500 MHz words to 250 MHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt demux_inv a y vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1   $ size set by caller
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   $ 2x nmos for equal edges
.ends demux_inv

* Static master-slave flop, rising edge of clk. clkb comes from the shared
* clock driver. The keepers are clocked inverters, so they never fight the
* transmission gates.
.subckt demux_dff d clk clkb q vdd vss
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
XM11 q    s    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1   $ logic input and wire
XM12 q    s    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
XM13 k3   q    vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM14 s    clk  k3   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM15 s    clkb k4   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 k4   q    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends demux_dff

* ---------------------------------------------------------------------------
* Demux
* ---------------------------------------------------------------------------

* The rising edge of div2 holds one word of d0..d3, and the falling edge
* launches it with the next word. The retimed bits change 1.0 to 1.25 ns
* after a ph0 edge and the flops here capture 0.35 to 0.7 ns after one, so
* every capture has at least 1 ns of setup and 0.5 ns of hold.
.subckt demux d0 d1 d2 d3 div2 rx_data0 rx_data1 rx_data2 rx_data3
+ rx_data4 rx_data5 rx_data6 rx_data7 vdd vss

* clock buffers
Xc1 div2 ckn vdd vss demux_inv wn=0.5u wp=1u   $ light load on div2
Xc2 ckn  ckp vdd vss demux_inv wn=1u wp=2u     $ clk of four, clkb of eight flops
Xc3 ckp  ckf vdd vss demux_inv wn=1u wp=2u     $ clk of eight, clkb of four flops
Cw_ckp ckp vss {wire*10f}
Cw_ckf ckf vss {wire*10f}

* earlier word, held from the rising edge
Xh0 d0 ckp ckf h0 vdd vss demux_dff
Xh1 d1 ckp ckf h1 vdd vss demux_dff
Xh2 d2 ckp ckf h2 vdd vss demux_dff
Xh3 d3 ckp ckf h3 vdd vss demux_dff

* both words, launched on the falling edge
Xo0 h0 ckf ckp rx_data0 vdd vss demux_dff
Xo1 h1 ckf ckp rx_data1 vdd vss demux_dff
Xo2 h2 ckf ckp rx_data2 vdd vss demux_dff
Xo3 h3 ckf ckp rx_data3 vdd vss demux_dff
Xo4 d0 ckf ckp rx_data4 vdd vss demux_dff
Xo5 d1 ckf ckp rx_data5 vdd vss demux_dff
Xo6 d2 ckf ckp rx_data6 vdd vss demux_dff
Xo7 d3 ckf ckp rx_data7 vdd vss demux_dff
Cw_rx0 rx_data0 vss {wire*10f}
Cw_rx1 rx_data1 vss {wire*10f}
Cw_rx2 rx_data2 vss {wire*10f}
Cw_rx3 rx_data3 vss {wire*10f}
Cw_rx4 rx_data4 vss {wire*10f}
Cw_rx5 rx_data5 vss {wire*10f}
Cw_rx6 rx_data6 vss {wire*10f}
Cw_rx7 rx_data7 vss {wire*10f}
.ends demux
