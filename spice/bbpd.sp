* ---------------------------------------------------------------------------
* bbpd.sp  Alexander phase-detector logic, four slices, with a rate input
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

* Rate multiplexer, y = s ? b : a, and its complement yb. It sits before the
* vote registers, so its two gates cost setup time and no vote latency.
.subckt bbpd_mux a b s sb y yb vdd vss
XMn1 yb sb n1  vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ series pair, about the input inverter's drive
XMn2 n1 a  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ four such inputs on d1 and d3
XMn3 yb s  n2  vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as the a branch
XMn4 n2 b  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMp1 p1 sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ series pair, 2x nmos for equal edges
XMp2 p1 a  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMp3 yb s  p1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMp4 yb b  p1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xiy yb y vdd vss bbpd_inv   $ two pass gates, as the input inverters
.ends bbpd_mux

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
* Four slices and the rate input
* ---------------------------------------------------------------------------

* With rate high (1 Gb/s) slice 0 takes d0, d1 and d2, and slice 2 takes d2,
* d3 and d4. Slices 1 and 3 then take the inputs of slices 0 and 2, so they
* make no vote of their own and their legs and pump cells repeat the active
* slices' votes.
.subckt bbpd d0 d1 d2 d3 d4 e0 e1 e2 e3 clk rate up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* clkb, the select and the complements of the inputs that pass no multiplexer
Xck clk clkb vdd vss bbpd_inv wn=2u wp=4u   $ eight flops, sharp edge at ss_hot
Xrb rate rateb vdd vss bbpd_inv             $ eight multiplexer gates, static
Xrs rateb sel vdd vss bbpd_inv wn=0.8u wp=1.6u   $ eight multiplexer gates, static
Xid0 d0 d0b vdd vss bbpd_inv   $ two pass gates each
Xid2 d2 d2b vdd vss bbpd_inv
Xid4 d4 d4b vdd vss bbpd_inv
Cw_clk  clk  vss {wire*10f}
Cw_clkb clkb vss {wire*10f}
Cw_sel  sel  vss {wire*10f}
Cw_rateb rateb vss {wire*10f}

* multiplexers: full-rate input, half-rate input
Xm0e e0 d1 sel rateb s0e s0eb vdd vss bbpd_mux   $ slice 0 edge
Xm0r d1 d2 sel rateb s0r s0rb vdd vss bbpd_mux   $ slice 0 right
Xm1l d1 d0 sel rateb s1l s1lb vdd vss bbpd_mux   $ slice 1 left
Xm1e e1 d1 sel rateb s1e s1eb vdd vss bbpd_mux   $ slice 1 edge
Xm2e e2 d3 sel rateb s2e s2eb vdd vss bbpd_mux   $ slice 2 edge
Xm2r d3 d4 sel rateb s2r s2rb vdd vss bbpd_mux   $ slice 2 right
Xm3l d3 d2 sel rateb s3l s3lb vdd vss bbpd_mux   $ slice 3 left
Xm3e e3 d3 sel rateb s3e s3eb vdd vss bbpd_mux   $ slice 3 edge

* slices
Xs0 d0  d0b  s0e s0eb s0r s0rb clk clkb up0 dn0 vdd vss bbpd_slice
Xs1 s1l s1lb s1e s1eb d2  d2b  clk clkb up1 dn1 vdd vss bbpd_slice
Xs2 d2  d2b  s2e s2eb s2r s2rb clk clkb up2 dn2 vdd vss bbpd_slice
Xs3 s3l s3lb s3e s3eb d4  d4b  clk clkb up3 dn3 vdd vss bbpd_slice
.ends bbpd
