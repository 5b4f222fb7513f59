* ---------------------------------------------------------------------------
* bbpd.sp  Alexander phase-detector logic, four slices
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt bbpd_inv a y vdd vss wn=0.4u wp=0.8u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1   $ size set by caller
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   $ 2x nmos for equal edges
.ends bbpd_inv

.subckt bbpd_nor2 a b y vdd vss wn=0.4u wp=1.6u
XMn1 y  a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1   $ size set by caller
XMn2 y  b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   $ series pair, 4x nmos
XMp2 y  b p1  vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends bbpd_nor2

.subckt bbpd_nand2 a b y vdd vss
XMn1 y  a n1  vss sg13_lv_nmos w=0.8u l=0.13u ng=1   $ series pair, drives an output inverter
XMn2 n1 b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMp1 y  a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMp2 y  b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends bbpd_nand2

* Pass-gate XOR, y = a ? bb : b. Both inputs come with their complements.
.subckt bbpd_xor a ab b bb y vdd vss
XMn1 y ab b  vss sg13_lv_nmos w=0.4u l=0.13u ng=1   $ one inverter load behind
XMp1 y a  b  vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMn2 y a  bb vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMp2 y ab bb vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends bbpd_xor

* Static master-slave flop, rising edge of clk. clkb comes from the shared
* clock driver. The keepers are clocked inverters, so they never fight the
* transmission gates.
.subckt bbpd_dff d clk clkb q vdd vss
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
XM11 q    s    vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1   $ vote nand and keeper
XM12 q    s    vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
XM13 k3   q    vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM14 s    clk  k3   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM15 s    clkb k4   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 k4   q    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends bbpd_dff

* ---------------------------------------------------------------------------
* One slice
* ---------------------------------------------------------------------------

* left and right are d(i) and d(i+1). A transition with the edge sample equal
* to the right sample votes up (clock late), equal to the left sample dn.
.subckt bbpd_slice left leftb edge edgeb right rightb clk clkb up dn vdd vss
Xxl edge edgeb left  leftb  xl vdd vss bbpd_xor
Xxr edge edgeb right rightb xr vdd vss bbpd_xor
Xil xl xlb vdd vss bbpd_inv   $ restores the pass-gate level
Xir xr xrb vdd vss bbpd_inv
Xgu xlb xr  up_d vdd vss bbpd_nor2
Xgd xl  xrb dn_d vdd vss bbpd_nor2

* vote registers
Xru up_d clk clkb up_q vdd vss bbpd_dff
Xrd dn_d clk clkb dn_q vdd vss bbpd_dff

* Break before make. The cross-coupled nands let one vote rise only after
* the driver input of the other has gone high, so up and dn never overlap
* while the registers change over.
Xnu up_q dn_gb up_gb vdd vss bbpd_nand2
Xnd dn_q up_gb dn_gb vdd vss bbpd_nand2
Xbu up_gb up vdd vss bbpd_inv wn=1.2u wp=2.4u   $ drives vco and cp switches
Xbd dn_gb dn vdd vss bbpd_inv wn=1.2u wp=2.4u
Cw_up up vss {wire*15f}
Cw_dn dn vss {wire*15f}
.ends bbpd_slice

* ---------------------------------------------------------------------------
* Four slices
* ---------------------------------------------------------------------------

.subckt bbpd d0 d1 d2 d3 d4 e0 e1 e2 e3 clk up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* clkb and complements
Xck clk clkb vdd vss bbpd_inv wn=2u wp=4u   $ eight flops, sharp edge at ss_hot
Xid0 d0 d0b vdd vss bbpd_inv   $ two pass gates each
Xid1 d1 d1b vdd vss bbpd_inv
Xid2 d2 d2b vdd vss bbpd_inv
Xid3 d3 d3b vdd vss bbpd_inv
Xid4 d4 d4b vdd vss bbpd_inv
Xie0 e0 e0b vdd vss bbpd_inv
Xie1 e1 e1b vdd vss bbpd_inv
Xie2 e2 e2b vdd vss bbpd_inv
Xie3 e3 e3b vdd vss bbpd_inv
Cw_clk  clk  vss {wire*10f}
Cw_clkb clkb vss {wire*10f}

* slices
Xs0 d0 d0b e0 e0b d1 d1b clk clkb up0 dn0 vdd vss bbpd_slice
Xs1 d1 d1b e1 e1b d2 d2b clk clkb up1 dn1 vdd vss bbpd_slice
Xs2 d2 d2b e2 e2b d3 d3b clk clkb up2 dn2 vdd vss bbpd_slice
Xs3 d3 d3b e3 e3b d4 d4b clk clkb up3 dn3 vdd vss bbpd_slice
.ends bbpd
