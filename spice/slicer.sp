* ---------------------------------------------------------------------------
* slicer.sp  StrongARM slicer with SR latch
* ---------------------------------------------------------------------------
.subckt slicer inp inn clk q qb vdd vss

* clocked tail
XMT   tail clk  vss  vss sg13_lv_nmos w=10u  l=0.13u ng=5   $ min length, low on-resistance keeps the pair's current up at ss

* input pair
* Sized for matching (Pelgrom). The PDK gives sigma(Vt) = 3.9 mV um / sqrt(WL) per device,
* so WL = 3.6 um2 puts 2.9 mV sigma on the pair's dVt. Width rather than length buys the
* area, which keeps gm/ID high. The average input capacitance is about 45 fF.
XM1   dn   inp  tail vss sg13_lv_nmos w=24u  l=0.15u ng=12  $ matching, WL 3.6 um2
XM2   dp   inn  tail vss sg13_lv_nmos w=24u  l=0.15u ng=12  $ matching, identical to XM1

* cross-coupled latch
* The NMOS pair refers most of its dVt to the input, so it is also sized for area.
* Width again rather than length, because its gate is most of the load on outn and outp.
XM3   outn outp dn   vss sg13_lv_nmos w=12u  l=0.15u ng=6   $ matching, WL 1.8 um2, short for regeneration gm
XM4   outp outn dp   vss sg13_lv_nmos w=12u  l=0.15u ng=6   $ matching, identical to XM3
XM5   outn outp vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ regeneration gm near mid-rail, small share of offset
XM6   outp outn vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ identical to XM5

* precharge
XMP1  outn clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ resets outn well within the 1 ns clock-low phase
XMP2  outp clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ identical to XMP1
XMP3  dn   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ full reset of dn, no charge kept between decisions
XMP4  dp   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ identical to XMP3

* SR latch, set by outn low, reset by outp low
* outn and outp drive the bottom of each NMOS stack, whose gate charge does not depend on
* the stored state. On the top device it did, and the latch then kept at least 10 mV of
* hysteresis.
XMA1  q    outn vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ delay, pulls q up on a set
XMA2  q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ holds q high only, weak so that XMQD wins
XMA3  q    qb   na   vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ holds q low, helps XMQD on a reset
XMA4  na   outn vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ as XMA3, small load on outn
XMB1  qb   outp vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ mirror of XMA1
XMB2  qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ mirror of XMA2
XMB3  qb   q    nb   vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ mirror of XMA3
XMB4  nb   outp vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ mirror of XMA4

* pull-down assist
* A NAND latch clears its second output only after the first has switched. Skewed inverters
* (high threshold) catch the falling side early and pull the opposite output down directly.
XIS1  s    outn vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ skewed high, trips early on outn
XIS2  s    outn vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ skewed high
XIR1  r    outp vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ mirror of XIS1
XIR2  r    outp vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ mirror of XIS2
XMQD  q    r    vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ delay, clears q on a reset against XMA2
XMQBD qb   s    vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ delay, clears qb on a set against XMB2

* wire loads
Cw_tail tail vss {wire*2f}
Cw_dn   dn   vss {wire*1f}
Cw_dp   dp   vss {wire*1f}
Cw_outn outn vss {wire*2f}
Cw_outp outp vss {wire*2f}
Cw_s    s    vss {wire*0.5f}
Cw_r    r    vss {wire*0.5f}
Cw_q    q    vss {wire*1f}
Cw_qb   qb   vss {wire*1f}
.ends slicer
