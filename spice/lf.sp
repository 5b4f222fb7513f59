* ---------------------------------------------------------------------------
* lf.sp  switched loop filter, R and C2 for the PLL
* ---------------------------------------------------------------------------
.subckt lf vctrl fa_sel vdd vss

* fa_sel complement
XMIN fa_selb fa_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ logic, min length
XMIP fa_selb fa_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ logic, min length

* zero and integrating capacitor
XR1 vctrl nc1 vss rppd w=2u l=38u b=0                            $ 4.95 kOhm, 2 um wide for 1 % matching
XC1 nc1 vss cap_cmim w=127u l=127u                               $ 24 pF

* ripple capacitor, in for the PLL only
XMC2N vctrl fa_sel nc2 vss sg13_lv_nmos w=8u l=0.13u ng=2        $ Ron C2 under 5 ns at worst, far above the loop
XMC2P vctrl fa_selb nc2 vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ PMOS half for the top of the range
XC2 nc2 vss cap_cmim w=27u l=27u                                 $ 1.1 pF, about C1/20

* R short for the phase loop
XMSN vctrl fa_selb nc1 vss sg13_lv_nmos w=32u l=0.13u ng=8       $ under 5 % of R across 0.35 to 0.85 V
XMSP vctrl fa_sel nc1 vdd sg13_lv_pmos w=64u l=0.13u ng=16       $ carries the top of the range

* wire loads
Cw_vctrl vctrl vss {wire*20f}
Cw_nc1   nc1   vss {wire*40f}
Cw_nc2   nc2   vss {wire*10f}

.ends lf
