* lane start settle run: ring, clock buffers and slicer loads under random votes
.include header.spice
.include cells.spice
.param band=7 vctrl=0.6 drop=0 tstop=40n
.csparam tstop={tstop}

* node voltages of the lane's start state, and the votes
.include lane_settle_state.spice
.include lane_settle_votes.spice

* supplies, one per block, at the lane's supply at its start
vvco vddv 0 {vdd-drop}
vclk vddc 0 {vdd-drop}
vsl vdds 0 {vdd-drop}
vbs vddb 0 {vdd-drop}
vgnd vss 0 0

* enable and control voltage
ven en_s 0 {vdd-drop}
ren en_s en 1k
vvc vctrl 0 {vctrl}

* bias block and bench current as in the lane, because the ring follows ib_vco
ibench vddb ibias 50u
rbench vddb ibias 2Meg
xbias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vddb vss bias
xmctle ib_ctle ib_ctle vss vss sg13_lv_nmos w=2u l=1u ng=2
xmcp ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u ng=2

* band bits from 1k each
vb0 b0_s 0 {(vdd-drop)*(band-2*floor(band/2))}
rb0 b0_s b0 1k
vb1 b1_s 0 {(vdd-drop)*(floor(band/2)-2*floor(band/4))}
rb1 b1_s b1 1k
vb2 b2_s 0 {(vdd-drop)*(floor(band/4)-2*floor(band/8))}
rb2 b2_s b2 1k
vb3 b3_s 0 {(vdd-drop)*(floor(band/8)-2*floor(band/16))}
rb3 b3_s b3 1k

* ring and clock buffers
xvco vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco o0 o1 o2 o3 o4 o5 o6 o7 vddv vss vco
xclk o0 o1 o2 o3 o4 o5 o6 o7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddc vss clkbuf

* slicer loads on every phase, inputs held 10 mV apart
xs0 sin_p sin_n ph0 q0 qb0 vdds vss slicer
cl0 ph0 vss {15f+wire*20f}
xs1 sin_p sin_n ph1 q1 qb1 vdds vss slicer
cl1 ph1 vss {15f+wire*20f}
xs2 sin_p sin_n ph2 q2 qb2 vdds vss slicer
cl2 ph2 vss {15f+wire*20f}
xs3 sin_p sin_n ph3 q3 qb3 vdds vss slicer
cl3 ph3 vss {15f+wire*20f}
xs4 sin_p sin_n ph4 q4 qb4 vdds vss slicer
cl4 ph4 vss {15f+wire*20f}
xs5 sin_p sin_n ph5 q5 qb5 vdds vss slicer
cl5 ph5 vss {15f+wire*20f}
xs6 sin_p sin_n ph6 q6 qb6 vdds vss slicer
cl6 ph6 vss {15f+wire*20f}
xs7 sin_p sin_n ph7 q7 qb7 vdds vss slicer
cl7 ph7 vss {15f+wire*20f}
vsin_p sin_p 0 0.805
vsin_n sin_n 0 0.795

* kick into one mode
.ic v(o0)=0 v(o1)=0 v(o2)=0 v(o3)=0 v(o4)={vdd-drop} v(o5)={vdd-drop} v(o6)={vdd-drop} v(o7)={vdd-drop}

.save v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.save i(vvco) i(vclk) i(vvc)

* the lane transient's steps, because the ring's frequency moves with the step
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p $&tstop 0 20p
wrdata out.txt v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vvco) i(vclk) i(vvc) $state_nodes
quit
.endc
.end
