* ---------------------------------------------------------------------------
* refbuf.sp  CMOS input buffer for the reference clock
* ---------------------------------------------------------------------------

.subckt refbuf ref_in ref vdd vss
XMn1 refn ref_in vss  vss sg13_lv_nmos w=1u l=0.13u ng=1   $ first stage, 2 fF on the 50 ohm line
XMp1 refn ref_in vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2x nmos, threshold near vdd/2
XMn2 ref  refn   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1   $ pfd, logic clock input and wire
XMp2 ref  refn   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1
Cw_refn refn vss {wire*2f}
Cw_ref  ref  vss {wire*20f}
.ends refbuf
