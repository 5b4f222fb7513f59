* ---------------------------------------------------------------------------
* vco.sp  four-stage ring VCO with band DAC
* ---------------------------------------------------------------------------
.subckt vco vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco
+ o0 o1 o2 o3 o4 o5 o6 o7 vdd vss

* ---------- control inverters
XMPIEN enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic level, static only
XMNIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic level, static only
XMPIB0 b0b b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic level, static only
XMNIB0 b0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic level, static only
XMPIB3 b3b b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic level, static only
XMNIB3 b3b b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic level, static only
XMPIU0 upb0 up0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNIU0 upb0 up0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only
XMPIU1 upb1 up1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNIU1 upb1 up1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only
XMPIU2 upb2 up2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNIU2 upb2 up2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only
XMPIU3 upb3 up3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNIU3 upb3 up3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only

* ---------- reference and fixed current
XMNIB ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=1u ng=4        ; 20 uA diode, long l for mirror accuracy
XMNRF pfx ib_vco vss vss sg13_lv_nmos w=8u l=1u ng=4           ; 1:1 copy into the pmos reference
XMNRS pf en pfx vss sg13_lv_nmos w=2u l=0.13u ng=1             ; enable, 10 mV drop at 20 uA
XMPRF pf pf vdd vdd sg13_lv_pmos w=16u l=1u ng=4               ; pmos reference, long l for mirror accuracy
XMPFX ctl pf vdd vdd sg13_lv_pmos w=27.2u l=1u ng=4            ; fixed share of the control current, 1.7 x 20 uA
Cw_pf pf vss {wire*5f}

* ---------- vctrl to current
* The input device drains into its own pmos diode, so that it keeps about 0.15 V of vds
* at vctrl = 0.85 V and vdd = 1.14 V. The enable sits below the resistor for the same reason.
XMNVI vi vctrl vdeg vss sg13_lv_nmos w=20u l=1u ng=4           ; weak inversion at 0.35 V keeps 1/gm well below R
XRVI vdeg vrb vss rppd w=0.5u l=32u b=0                        ; degeneration, sets Kvco near 0.5 f per volt
XMNVS vrb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1            ; enable, a few hundred ohms in series with R
XMPVI vi vi vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4             ; wide for low vsg, headroom of the input device
XMPVM ctl vi vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; 1:1 copy into the control node

* ---------- proportional votes
* Every up leg sinks until its vote comes, every dn leg sinks only with its vote, so
* both legs are nmos and one vote moves the control current by one leg either way.
XMPVR vr pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1                ; 1/32 of the reference, 0.6 uA
XMNVR vr vr vss vss sg13_lv_nmos w=4u l=2u ng=4                ; vote diode, 1 um fingers as in the legs
XMUC0 pu0 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMUS0 ctl upb0 pu0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; switch, off while up
XMDC0 pd0 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMDS0 ctl dn0 pd0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; switch, on while dn
XMUC1 pu1 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMUS1 ctl upb1 pu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; switch, off while up
XMDC1 pd1 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMDS1 ctl dn1 pd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; switch, on while dn
XMUC2 pu2 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMUS2 ctl upb2 pu2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; switch, off while up
XMDC2 pd2 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMDS2 ctl dn2 pd2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; switch, on while dn
XMUC3 pu3 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMUS3 ctl upb3 pu3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; switch, off while up
XMDC3 pd3 vr vss vss sg13_lv_nmos w=1u l=4.5u ng=1             ; one vote, about 0.18 % of f
XMDS3 ctl dn3 pd3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; switch, on while dn

* ---------- idle
* With en low every mirror gate is pulled to its off rail, so the ring and the DAC
* draw no current.
XMPE0 pf en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up, size irrelevant
XMPE1 vi en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up, size irrelevant
XMNE0 ctl enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; idle pull-down, size irrelevant
XMPE2 p1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up, size irrelevant
XMNE3 n2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; idle pull-down, size irrelevant
XMPE4 p3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up, size irrelevant
XMNE5 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; idle pull-down, size irrelevant
XMPE6 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up, size irrelevant

* ---------- band DAC
* Four mirrors in cascade, each multiplying by its bit's factor, give geometric bands.
* The factors are larger than 1.058^(2^i) because f rises slower than the ring current
* and the narrow-width effect. b0 sits on the widest unit to keep its leg wide.
XMN0 ctl ctl vss vss sg13_lv_nmos w=12u l=0.5u ng=4            ; control current diode, 40 to 60 uA
XMN1A s1a ctl vss vss sg13_lv_nmos w=12u l=0.5u ng=4           ; unit leg
XMN1S p1 vdd s1a vss sg13_lv_nmos w=2u l=0.13u ng=1            ; always-on switch, matches the b1 leg
XMN1B s1b ctl vss vss sg13_lv_nmos w=1.81u l=0.5u ng=1         ; b1 leg, x1.151
XMN1T p1 b1 s1b vss sg13_lv_nmos w=2u l=0.13u ng=1             ; b1 switch
XMP1 p1 p1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; diode, wide for headroom at band 15
XMP2A s2a p1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; unit leg
XMP2S n2 vss s2a vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; always-on switch, matches the b0 leg
XMP2B s2b p1 vdd vdd sg13_lv_pmos w=0.965u l=0.5u ng=1         ; b0 leg on the widest unit, x1.060
XMP2T n2 b0b s2b vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; b0 switch
XMN2 n2 n2 vss vss sg13_lv_nmos w=12u l=0.5u ng=4              ; diode, wide for headroom at band 15
XMN3A s3a n2 vss vss sg13_lv_nmos w=12u l=0.5u ng=4            ; unit leg
XMN3S p3 vdd s3a vss sg13_lv_nmos w=2u l=0.13u ng=1            ; always-on switch, matches the b2 leg
XMN3B s3b n2 vss vss sg13_lv_nmos w=3.02u l=0.5u ng=1          ; b2 leg, x1.252
XMN3T p3 b2 s3b vss sg13_lv_nmos w=2u l=0.13u ng=1             ; b2 switch
XMP3 p3 p3 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; diode, wide for headroom at band 15
XMP4A s4a p3 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; unit leg
XMP4S nb vss s4a vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; always-on switch, matches the b3 leg
XMP4B s4b p3 vdd vdd sg13_lv_pmos w=8.68u l=0.5u ng=2          ; b3 leg, x1.542
XMP4T nb b3b s4b vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; b3 switch
XMNB nb nb vss vss sg13_lv_nmos w=6u l=0.5u ng=2               ; ring nmos bias diode
XMN5 pb nb vss vss sg13_lv_nmos w=6u l=0.5u ng=2               ; 1:1 copy for the pmos side
XMPB pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; ring pmos bias diode
Cw_ctl ctl vss {wire*5f}
Cw_nb nb vss {wire*15f}                                        ; bias line along the ring
Cw_pb pb vss {wire*15f}                                        ; bias line along the ring

* ---------- ring
* Two rings of four starved inverters, o0 o5 o2 o7 and o4 o1 o6 o3, closed through each
* other, so every node o(k) is driven from o(k+3) and held against its complement o(k+4)
* by a weaker cross-coupled inverter. That pair makes the common-mode state unstable.
* In idle o0..o3 are pulled low and o4..o7 high, a differential state from which the
* ring starts at once. Every node carries one pull-down and one pull-up for equal load.

* o0
XMSP0 sp0 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN0 sn0 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP0 o0 o3 sp0 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN0 o0 o3 sn0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP0 lp0 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN0 ln0 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP0 o0 o4 lp0 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN0 o0 o4 ln0 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN0 o0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP0 o0 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load
Cw_o0 o0 vss {wire*6f}

* o1
XMSP1 sp1 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN1 sn1 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP1 o1 o4 sp1 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN1 o1 o4 sn1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP1 lp1 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN1 ln1 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP1 o1 o5 lp1 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN1 o1 o5 ln1 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN1 o1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP1 o1 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load
Cw_o1 o1 vss {wire*6f}

* o2
XMSP2 sp2 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN2 sn2 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP2 o2 o5 sp2 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN2 o2 o5 sn2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP2 lp2 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN2 ln2 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP2 o2 o6 lp2 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN2 o2 o6 ln2 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN2 o2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP2 o2 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load
Cw_o2 o2 vss {wire*6f}

* o3
XMSP3 sp3 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN3 sn3 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP3 o3 o6 sp3 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN3 o3 o6 sn3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP3 lp3 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN3 ln3 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP3 o3 o7 lp3 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN3 o3 o7 ln3 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN3 o3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP3 o3 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load
Cw_o3 o3 vss {wire*6f}

* o4
XMSP4 sp4 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN4 sn4 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP4 o4 o7 sp4 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN4 o4 o7 sn4 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP4 lp4 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN4 ln4 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP4 o4 o0 lp4 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN4 o4 o0 ln4 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN4 o4 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP4 o4 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load
Cw_o4 o4 vss {wire*6f}

* o5
XMSP5 sp5 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN5 sn5 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP5 o5 o0 sp5 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN5 o5 o0 sn5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP5 lp5 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN5 ln5 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP5 o5 o1 lp5 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN5 o5 o1 ln5 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN5 o5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP5 o5 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load
Cw_o5 o5 vss {wire*6f}

* o6
XMSP6 sp6 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN6 sn6 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP6 o6 o1 sp6 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN6 o6 o1 sn6 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP6 lp6 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN6 ln6 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP6 o6 o2 lp6 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN6 o6 o2 ln6 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN6 o6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP6 o6 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load
Cw_o6 o6 vss {wire*6f}

* o7
XMSP7 sp7 pb vdd vdd sg13_lv_pmos w=17.6u l=0.25u ng=1         ; driver starver, sets f with the band current
XMSN7 sn7 nb vss vss sg13_lv_nmos w=6.6u l=0.25u ng=1          ; driver starver, equal to the pmos side
XMDP7 o7 o2 sp7 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver and not the switch limits
XMDN7 o7 o2 sn7 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP7 lp7 pb vdd vdd sg13_lv_pmos w=7.04u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMLN7 ln7 nb vss vss sg13_lv_nmos w=2.64u l=0.25u ng=1         ; cross-coupling starver, 0.4 of the driver
XMCP7 o7 o3 lp7 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN7 o7 o3 ln7 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN7 o7 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP7 o7 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load
Cw_o7 o7 vss {wire*6f}

.ends vco

