* ---------------------------------------------------------------------------
* rx_lane.sp  receive lane top level, wiring only
* ---------------------------------------------------------------------------
.subckt rx_lane rxp rxn ref_in ibias en rst fa_sel vc_hold half_rate b0 b1 b2 b3
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ div2 rx_clk vdd vss

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------
Xpadp  rxp rxp_core vdd vss rx_pad
Xpadn  rxn rxn_core vdd vss rx_pad
Xterm  rxp_core rxn_core vcm vss term
Xctle  rxp_core rxn_core vs_p vs_n ib_ctle vdd vss ctle
Xbias  ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd vss bias

* ---------------------------------------------------------------------------
* Slicers: data on even phases, edges on odd phases. At half rate ph0 and ph4
* sample data and ph2 and ph6 edges; the odd slicers stay clocked, since every
* phase also clocks retime and a divider dummy.
* ---------------------------------------------------------------------------
Xsd0 vs_p vs_n ph0 qd0 qbd0 vdd vss slicer
Xse0 vs_p vs_n ph1 qe0 qbe0 vdd vss slicer
Xsd1 vs_p vs_n ph2 qd1 qbd1 vdd vss slicer
Xse1 vs_p vs_n ph3 qe1 qbe1 vdd vss slicer
Xsd2 vs_p vs_n ph4 qd2 qbd2 vdd vss slicer
Xse2 vs_p vs_n ph5 qe2 qbe2 vdd vss slicer
Xsd3 vs_p vs_n ph6 qd3 qbd3 vdd vss slicer
Xse3 vs_p vs_n ph7 qe3 qbe3 vdd vss slicer

* ---------------------------------------------------------------------------
* Retime, phase detector, demultiplexer
* ---------------------------------------------------------------------------
Xretime qd0 qd1 qd2 qd3 qe0 qe1 qe2 qe3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk vdd vss retime
* half_rate from the logic selects the bbpd's 1 Gb/s inputs
Xbbpd d0 d1 d2 d3 d4 e0 e1 e2 e3 vote_clk half_rate up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss bbpd
Xdemux d0 d1 d2 d3 div2 rx_data0 rx_data1 rx_data2 rx_data3
+ rx_data4 rx_data5 rx_data6 rx_data7 vdd vss demux

* ---------------------------------------------------------------------------
* Clocking and loops
* ---------------------------------------------------------------------------
Xvco vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco
+ o0 o1 o2 o3 o4 o5 o6 o7 vdd vss vco
Xclk o0 o1 o2 o3 o4 o5 o6 o7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss clkbuf
Xdiv4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rst div2 rx_clk vdd vss div4
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref rx_clk pup pdn vdd vss pfd
Xcp pup pdn up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel vc_hold vc_mid ib_cp vctrl vdd vss cp
Xlf vctrl fa_sel vdd vss lf

* ---------------------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------------------
* slicer input bus runs past all eight slicers, about 150 um
Cw_vsp vs_p vss {wire*25f}
Cw_vsn vs_n vss {wire*25f}
* each phase runs from clkbuf to its slicer, retime and div4, about 80 um
Cw_ph0 ph0 vss {wire*12f}
Cw_ph1 ph1 vss {wire*12f}
Cw_ph2 ph2 vss {wire*12f}
Cw_ph3 ph3 vss {wire*12f}
Cw_ph4 ph4 vss {wire*12f}
Cw_ph5 ph5 vss {wire*12f}
Cw_ph6 ph6 vss {wire*12f}
Cw_ph7 ph7 vss {wire*12f}
* votes fan out to the vco and the pump
Cw_up0 up0 vss {wire*8f}
Cw_up1 up1 vss {wire*8f}
Cw_up2 up2 vss {wire*8f}
Cw_up3 up3 vss {wire*8f}
Cw_dn0 dn0 vss {wire*8f}
Cw_dn1 dn1 vss {wire*8f}
Cw_dn2 dn2 vss {wire*8f}
Cw_dn3 dn3 vss {wire*8f}
Cw_vctrl vctrl vss {wire*10f}

.ends rx_lane
