* charge pump into the loop filter, and pumps into held vctrl levels
.include header.spice
.include cells.spice
.param level0=0.35 level1=0.6 level2=0.85 tstop=153n
.csparam tstop={tstop}

* supplies, the lane copy on its own for its current
Vdd    vdd    0 {vdd}
Vdd_cp vdd_cp 0 {vdd}

* inputs from 1 kohm, shared by every pump that takes them
.include loop_pump_drive.spice
Rs_vc_hold  s_vc_hold  vc_hold  1k
Rs_fa_sel   s_fa_sel   fa_sel   1k
Rs_pup      s_pup      pup      1k
Rs_pdn      s_pdn      pdn      1k
Rs_up0      s_up0      up0      1k
Rs_dn0      s_dn0      dn0      1k
Rs_up1      s_up1      up1      1k
Rs_dn1      s_dn1      dn1      1k
Rs_up2      s_up2      up2      1k
Rs_dn2      s_dn2      dn2      1k
Rs_up3      s_up3      up3      1k
Rs_dn3      s_dn3      dn3      1k
Rs_pup_lane s_pup_lane pup_lane 1k
Rs_pdn_lane s_pdn_lane pdn_lane 1k

* lane copy, cp into lf
Iib_lane   vdd        ibias_lane 50u
Xbias_lane ibias_lane vdd ibc_lane ibv_lane ib_cp_lane vcm_lane vc_mid_lane vdd 0 bias
Rlc_lane   ibc_lane   0          25k
Rlv_lane   ibv_lane   0          25k
Xcp_lane pup_lane pdn_lane up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel vc_hold vc_mid_lane ib_cp_lane vctrl vdd_cp 0 cp
Xlf_lane vctrl fa_sel vdd 0 lf

* pump into vctrl held at level0
Iib_f0   vdd      ibias_f0 50u
Xbias_f0 ibias_f0 vdd ibc_f0 ibv_f0 ib_cp_f0 vcm_f0 vc_mid_f0 vdd 0 bias
Rlc_f0   ibc_f0   0        25k
Rlv_f0   ibv_f0   0        25k
Vf0      vf0      0        {level0}
Xcp_f0 pup pdn up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel 0 vc_mid_f0 ib_cp_f0 vf0 vdd 0 cp

* pump into vctrl held at level1
Iib_f1   vdd      ibias_f1 50u
Xbias_f1 ibias_f1 vdd ibc_f1 ibv_f1 ib_cp_f1 vcm_f1 vc_mid_f1 vdd 0 bias
Rlc_f1   ibc_f1   0        25k
Rlv_f1   ibv_f1   0        25k
Vf1      vf1      0        {level1}
Xcp_f1 pup pdn up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel 0 vc_mid_f1 ib_cp_f1 vf1 vdd 0 cp

* pump into vctrl held at level2
Iib_f2   vdd      ibias_f2 50u
Xbias_f2 ibias_f2 vdd ibc_f2 ibv_f2 ib_cp_f2 vcm_f2 vc_mid_f2 vdd 0 bias
Rlc_f2   ibc_f2   0        25k
Rlv_f2   ibv_f2   0        25k
Vf2      vf2      0        {level2}
Xcp_f2 pup pdn up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel 0 vc_mid_f2 ib_cp_f2 vf2 vdd 0 cp

.save v(vctrl) v(xlf_lane.nc1) v(vc_mid_lane) i(vdd_cp) i(vf0) i(vf1) i(vf2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&tstop 0 0.25n
wrdata out.txt v(vctrl) v(xlf_lane.nc1) v(vc_mid_lane) i(vdd_cp) i(vf0) i(vf1) i(vf2)
quit
.endc
.end
