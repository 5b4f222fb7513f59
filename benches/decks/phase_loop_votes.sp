* phase loop segment run, from the state of phase_loop_votes_state.spice, then its data
.include header.spice
.include cells.spice
.param band=7 vctrl=0.6 tstop=200n
.param b0={floor(band)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.csparam tstop={tstop}

* supply and control voltage
Vdd vdd 0 {vdd}
Vvc vctrl 0 {vctrl}

* bias block feeding ib_vco and vc_mid
Ibench vdd ibias 50u
Rbench vdd ibias 2Meg
Xbias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd 0 bias
Xmctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=2u l=1u ng=2
Xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=2

* band bits and enable through 100 ohm
Vctl_b0 ctl_b0 0 {b0*vdd}
Rctl_b0 ctl_b0 b0 100
Vctl_b1 ctl_b1 0 {b1*vdd}
Rctl_b1 ctl_b1 b1 100
Vctl_b2 ctl_b2 0 {b2*vdd}
Rctl_b2 ctl_b2 b2 100
Vctl_b3 ctl_b3 0 {b3*vdd}
Rctl_b3 ctl_b3 b3 100
Vctl_en ctl_en 0 {vdd}
Rctl_en ctl_en en 100

* clocking
Xvco vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco o0 o1 o2 o3 o4 o5 o6 o7 vdd 0 vco
Xclk o0 o1 o2 o3 o4 o5 o6 o7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 clkbuf

* slicers, retime and phase detector as in rx_lane
Xsd0 vs_p vs_n ph0 qd0 qbd0 vdd 0 slicer
Xse0 vs_p vs_n ph1 qe0 qbe0 vdd 0 slicer
Xsd1 vs_p vs_n ph2 qd1 qbd1 vdd 0 slicer
Xse1 vs_p vs_n ph3 qe1 qbe1 vdd 0 slicer
Xsd2 vs_p vs_n ph4 qd2 qbd2 vdd 0 slicer
Xse2 vs_p vs_n ph5 qe2 qbe2 vdd 0 slicer
Xsd3 vs_p vs_n ph6 qd3 qbd3 vdd 0 slicer
Xse3 vs_p vs_n ph7 qe3 qbe3 vdd 0 slicer
Xretime qd0 qd1 qd2 qd3 qe0 qe1 qe2 qe3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk vdd 0 retime
Xbbpd d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk 0 up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd 0 bbpd

* rx_lane wires, plus cp gating 3f, div4 buffer 2f and demux inputs 2f
Cw_vsp vs_p 0 {wire*25f}
Cw_vsn vs_n 0 {wire*25f}
Cw_ph0 ph0 0 {wire*12f+2f}
Cw_ph1 ph1 0 {wire*12f+2f}
Cw_ph2 ph2 0 {wire*12f+2f}
Cw_ph3 ph3 0 {wire*12f+2f}
Cw_ph4 ph4 0 {wire*12f+2f}
Cw_ph5 ph5 0 {wire*12f+2f}
Cw_ph6 ph6 0 {wire*12f+2f}
Cw_ph7 ph7 0 {wire*12f+2f}
Cw_up0 up0 0 {wire*8f+3f}
Cw_dn0 dn0 0 {wire*8f+3f}
Cl_d0 d0 0 2f
Cw_up1 up1 0 {wire*8f+3f}
Cw_dn1 dn1 0 {wire*8f+3f}
Cl_d1 d1 0 2f
Cw_up2 up2 0 {wire*8f+3f}
Cw_dn2 dn2 0 {wire*8f+3f}
Cl_d2 d2 0 2f
Cw_up3 up3 0 {wire*8f+3f}
Cw_dn3 dn3 0 {wire*8f+3f}
Cl_d3 d3 0 2f

* data pattern, 0.2 Vppd around 0.85 V behind the 277 ohm ctle load
.include phase_loop_votes_data.spice
Rdata_p data_p vs_p 277
Rdata_n data_n vs_n 277

* the placing run's state
.include phase_loop_votes_state.spice

.save v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(ph1) v(ph3) v(ph5) v(ph7)
+ v(vs_p) v(vs_n) v(vote_clk) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3)
+ v(xvco.vr)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p $&tstop 0 20p
wrdata out.txt v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(ph1) v(ph3) v(ph5) v(ph7) v(vs_p) v(vs_n) v(vote_clk) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3) v(xvco.vr)
quit
.endc
.end
