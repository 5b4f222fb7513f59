* ---------------------------------------------------------------------------
* pfd.sp  tri-state phase-frequency detector
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt pfd_inv a y vdd vss wn=0.5u wp=1u l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1   $ size set by caller
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1   $ 2x nmos for equal edges
.ends pfd_inv

* Static master-slave flop with d high, rising edge, asynchronous reset.
* rst forces the master output and the slave output through a nand and a
* nor, and the clocked keepers hold the reset state on both clock levels.
.subckt pfd_dffr clk rst rstb q vdd vss
XMc1 clkb clk  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ local clock, one load per flop
XMc2 clkb clk  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMc3 clki clkb vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives two gates and two keepers
XMc4 clki clkb vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1

* master, open while clk low, mb = nand(m, rstb)
XM1  m    clkb vdd  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ d is tied high
XM2  m    clki vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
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
XM11 q    s    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ output buffer, reset nand, keeper
XM11r q   rst  vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM12 p12  s    vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ series pair, 4x nmos
XM12r q   rst  p12  vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XM13 k3   q    vdd  vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1   $ keeper, minimum
XM14 s    clki k3   vdd sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM15 s    clkb k4   vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 k4   q    vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends pfd_dffr

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------

.subckt pfd ref fb up dn vdd vss

* state flops
Xfr ref rst rstb qup vdd vss pfd_dffr
Xff fb  rst rstb qdn vdd vss pfd_dffr

* Reset path. Inverters of 0.2 um length stretch the reset, so both outputs
* stay high for 0.3 to 0.6 ns at zero phase error and the pump has no dead zone.
XMa1 rn  qup vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ nand of both states, minimum
XMa2 rn  qdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMa3 rn  qup na  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMa4 na  qdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xd1 rn r1   vdd vss pfd_inv wn=0.3u wp=0.6u l=0.2u     $ delay stage, sets the reset width
Xd2 r1 r2   vdd vss pfd_inv wn=0.3u wp=0.6u l=0.2u
Xd3 r2 r3   vdd vss pfd_inv wn=0.3u wp=0.6u l=0.2u
Xd4 r3 r4   vdd vss pfd_inv wn=0.3u wp=0.6u l=0.2u
Xd5 r4 rst  vdd vss pfd_inv wn=0.5u wp=1u              $ two flops
Xd6 rst rstb vdd vss pfd_inv wn=0.5u wp=1u             $ two flops
Cw_rst rst vss {wire*3f}

* outputs
Xou1 qup upn vdd vss pfd_inv wn=0.4u wp=0.8u
Xou2 upn up  vdd vss pfd_inv wn=1u wp=2u       $ cp switch and wire
Xod1 qdn dnn vdd vss pfd_inv wn=0.4u wp=0.8u
Xod2 dnn dn  vdd vss pfd_inv wn=1u wp=2u
Cw_up up vss {wire*10f}
Cw_dn dn vss {wire*10f}
.ends pfd
