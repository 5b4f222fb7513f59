* loop filter admittance into vctrl, both modes at three vctrl levels
.include header.spice
.include cells.spice
.param level0=0.35 level1=0.6 level2=0.85

Vdd vdd 0 {vdd}

* pfd mode, R and C2 in
Vsel_fa s_sel_fa 0 {vdd}
Rsel_fa s_sel_fa sel_fa 1k
Vac_fa0 vc_fa0 0 dc {level0} ac 1
Xlf_fa0 vc_fa0 sel_fa vdd 0 lf
Vac_fa1 vc_fa1 0 dc {level1} ac 1
Xlf_fa1 vc_fa1 sel_fa vdd 0 lf
Vac_fa2 vc_fa2 0 dc {level2} ac 1
Xlf_fa2 vc_fa2 sel_fa vdd 0 lf

* phase loop mode, R shorted and C2 open
Vsel_pl s_sel_pl 0 0
Rsel_pl s_sel_pl sel_pl 1k
Vac_pl0 vc_pl0 0 dc {level0} ac 1
Xlf_pl0 vc_pl0 sel_pl vdd 0 lf
Vac_pl1 vc_pl1 0 dc {level1} ac 1
Xlf_pl1 vc_pl1 sel_pl vdd 0 lf
Vac_pl2 vc_pl2 0 dc {level2} ac 1
Xlf_pl2 vc_pl2 sel_pl vdd 0 lf

.save i(vac_fa0) i(vac_fa1) i(vac_fa2) i(vac_pl0) i(vac_pl1) i(vac_pl2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 20 10k 100meg
wrdata out.txt i(vac_fa0) i(vac_fa1) i(vac_fa2) i(vac_pl0) i(vac_pl1) i(vac_pl2)
quit
.endc
.end
