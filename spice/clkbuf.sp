* ---------------------------------------------------------------------------
* clkbuf.sp  eight ring-phase to full-rail clock buffers
* ---------------------------------------------------------------------------
.subckt clkbuf i0 i1 i2 i3 i4 i5 i6 i7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* Eight identical chains of four inverters with a fanout of about 2.5. The first stage
* sees the slow ring ramp, so it is kept small to load the ring lightly.

* phase 0
XMP01 a0_1 i0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN01 a0_1 i0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP02 a0_2 a0_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN02 a0_2 a0_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP03 a0_3 a0_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN03 a0_3 a0_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP04 ph0 a0_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN04 ph0 a0_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a0_1 a0_1 vss {wire*1f}
Cw_a0_2 a0_2 vss {wire*1f}
Cw_a0_3 a0_3 vss {wire*2f}

* phase 1
XMP11 a1_1 i1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN11 a1_1 i1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP12 a1_2 a1_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN12 a1_2 a1_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP13 a1_3 a1_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN13 a1_3 a1_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP14 ph1 a1_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN14 ph1 a1_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a1_1 a1_1 vss {wire*1f}
Cw_a1_2 a1_2 vss {wire*1f}
Cw_a1_3 a1_3 vss {wire*2f}

* phase 2
XMP21 a2_1 i2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN21 a2_1 i2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP22 a2_2 a2_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN22 a2_2 a2_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP23 a2_3 a2_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN23 a2_3 a2_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP24 ph2 a2_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN24 ph2 a2_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a2_1 a2_1 vss {wire*1f}
Cw_a2_2 a2_2 vss {wire*1f}
Cw_a2_3 a2_3 vss {wire*2f}

* phase 3
XMP31 a3_1 i3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN31 a3_1 i3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP32 a3_2 a3_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN32 a3_2 a3_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP33 a3_3 a3_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN33 a3_3 a3_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP34 ph3 a3_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN34 ph3 a3_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a3_1 a3_1 vss {wire*1f}
Cw_a3_2 a3_2 vss {wire*1f}
Cw_a3_3 a3_3 vss {wire*2f}

* phase 4
XMP41 a4_1 i4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN41 a4_1 i4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP42 a4_2 a4_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN42 a4_2 a4_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP43 a4_3 a4_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN43 a4_3 a4_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP44 ph4 a4_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN44 ph4 a4_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a4_1 a4_1 vss {wire*1f}
Cw_a4_2 a4_2 vss {wire*1f}
Cw_a4_3 a4_3 vss {wire*2f}

* phase 5
XMP51 a5_1 i5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN51 a5_1 i5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP52 a5_2 a5_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN52 a5_2 a5_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP53 a5_3 a5_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN53 a5_3 a5_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP54 ph5 a5_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN54 ph5 a5_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a5_1 a5_1 vss {wire*1f}
Cw_a5_2 a5_2 vss {wire*1f}
Cw_a5_3 a5_3 vss {wire*2f}

* phase 6
XMP61 a6_1 i6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN61 a6_1 i6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP62 a6_2 a6_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN62 a6_2 a6_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP63 a6_3 a6_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN63 a6_3 a6_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP64 ph6 a6_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN64 ph6 a6_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a6_1 a6_1 vss {wire*1f}
Cw_a6_2 a6_2 vss {wire*1f}
Cw_a6_3 a6_3 vss {wire*2f}

* phase 7
XMP71 a7_1 i7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node
XMN71 a7_1 i7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; threshold near vdd/2 with the pmos
XMP72 a7_2 a7_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   ; fanout 2, sharpens the ring edge
XMN72 a7_2 a7_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fanout 2
XMP73 a7_3 a7_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; fanout 2.5
XMN73 a7_3 a7_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; fanout 2.5
XMP74 ph7 a7_3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; about 50 ps into slicer, flops, div4, wire
XMN74 ph7 a7_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1      ; about 50 ps falling edge
Cw_a7_1 a7_1 vss {wire*1f}
Cw_a7_2 a7_2 vss {wire*1f}
Cw_a7_3 a7_3 vss {wire*2f}

.ends clkbuf
