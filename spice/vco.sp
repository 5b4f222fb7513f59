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
XMPIB1 b1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic level, static only
XMNIB1 b1b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic level, static only
XMPIB2 b2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic level, static only
XMNIB2 b2b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic level, static only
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
XMPID0 dnb0 dn0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNID0 dnb0 dn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only
XMPID1 dnb1 dn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNID1 dnb1 dn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only
XMPID2 dnb2 dn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNID2 dnb2 dn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only
XMPID3 dnb3 dn3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic level, static only
XMNID3 dnb3 dn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic level, static only

* ---------- reference
* The bench current enters a diode in strong inversion with a resistor across it.
* The diode voltage rises with temperature, so the resistor takes more of the
* current when hot. The mirrored current then falls by about 8 % from -40 to
* 105 C, which cancels the rise of the ring frequency at a fixed current.
XMNIB ib_vco ib_vco vss vss sg13_lv_nmos w=0.6u l=2u ng=1      ; strong inversion, vgs rises with temperature
XRIB ib_vco vss vss rppd w=0.5u l=250u b=0                     ; takes about a third of ib_vco
XMNRF pfx ib_vco vss vss sg13_lv_nmos w=0.6u l=2u ng=1         ; 1:1 copy into the pmos reference
XMNRS pf en pfx vss sg13_lv_nmos w=2u l=0.13u ng=1             ; enable
XMPRF pf pf vdd vdd sg13_lv_pmos w=16u l=1u ng=4               ; pmos reference, 4 um fingers
XMPFX ctl pf vdd vdd sg13_lv_pmos w=64u l=1u ng=16             ; fixed control current, same fingers

* ---------- cascode bias
XMNRV pv ib_vco vss vss sg13_lv_nmos w=0.3u l=2u ng=1          ; half the reference
XMPRV pv pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMPVB vbn pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMNVB vbn vbn vss vss sg13_lv_nmos w=2u l=4u ng=1              ; about 0.15 V above the mirror vgs

* ---------- fine tune
* vctrl and vc_mid drive two equal degenerated transconductors. The vctrl one
* feeds the control node and the vc_mid one is taken out of it, so at vctrl =
* vc_mid only the fixed current is left and both thresholds cancel.
XMNVI vi vctrl vdeg vss sg13_lv_nmos w=20u l=1u ng=4           ; weak inversion at 0.35 V keeps 1/gm well below R
XRVI vdeg vrb vss rppd w=0.5u l=38u b=0                        ; degeneration, sets Kvco
XMNVS vrb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1            ; enable below the resistor for headroom
XMPVI vi vi vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMPVM ctl vi vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4            ; 1:1 into the control node
XMNMI mi vc_mid mdeg vss sg13_lv_nmos w=20u l=1u ng=4          ; replica at vc_mid
XRMI mdeg mrb vss rppd w=0.5u l=38u b=0
XMNMS mrb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPMI mi mi vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMPMM mn mi vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMNMD mn mn vss vss sg13_lv_nmos w=6u l=0.5u ng=2
XMNMM ctl mn vss vss sg13_lv_nmos w=6u l=0.5u ng=2             ; takes the replica current out

* ---------- proportional votes
* The votes steer current into pn, the gate of a small nmos starver beside every ring
* starver, so that they reach the stage current within a ring period and never pass
* the pole of the control mirror. Every leg conducts at all times and its vote only
* steers it between pn and vdum, a replica of pn, so both signs switch alike and the
* leg drains stay still. The up legs are in pn and the dn legs in vdum while no vote
* is high. pn, vdum and vr are fed from pb, so a vote is the same share of every band.
XMPPN pn pb vdd vdd sg13_lv_pmos w=8.1u l=0.5u ng=2            ; half the ring pmos diode
XMNPN pn pn vss vss sg13_lv_nmos w=3u l=0.5u ng=1              ; diode, the density of nb and three starvers for pn's pole
XMPDF vdum pb vdd vdd sg13_lv_pmos w=8.1u l=0.5u ng=2          ; replica of the pn feed
XMNDM vdum vdum vss vss sg13_lv_nmos w=3u l=0.5u ng=1          ; replica of the pn diode
XMPVR vr pb vdd vdd sg13_lv_pmos w=1.35u l=0.5u ng=1           ; leg reference, four legs' current
XMNVR vr vr vss vss sg13_lv_nmos w=1.2u l=3.7u ng=4            ; leg reference diode, four leg units so the legs track it
XMUC0 pu0 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; up leg, four of them are about a tenth of pn
XMUS0 pn upb0 pu0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUD0 vdum up0 pu0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDC0 pd0 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; dn leg
XMDS0 pn dn0 pd0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDD0 vdum dnb0 pd0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUC1 pu1 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; up leg, four of them are about a tenth of pn
XMUS1 pn upb1 pu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUD1 vdum up1 pu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDC1 pd1 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; dn leg
XMDS1 pn dn1 pd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDD1 vdum dnb1 pd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUC2 pu2 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; up leg, four of them are about a tenth of pn
XMUS2 pn upb2 pu2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUD2 vdum up2 pu2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDC2 pd2 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; dn leg
XMDS2 pn dn2 pd2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDD2 vdum dnb2 pd2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUC3 pu3 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; up leg, four of them are about a tenth of pn
XMUS3 pn upb3 pu3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUD3 vdum up3 pu3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDC3 pd3 vr vss vss sg13_lv_nmos w=0.3u l=3.7u ng=1             ; dn leg
XMDS3 pn dn3 pd3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDD3 vdum dnb3 pd3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---------- idle
* With en low every mirror gate is pulled to its off rail, so the ring and the DAC
* draw no current.
XMPE0 pf en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMPE1 vi en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMPE2 p1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMPE3 p3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMPE4 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMPE5 mi en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMPE6 pv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; idle pull-up
XMNE0 ctl enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; idle pull-down
XMNE1 n2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; idle pull-down
XMNE2 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; idle pull-down
XMNE3 mn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; idle pull-down
XMNE4 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; idle pull-down

* ---------- band DAC
* Four mirrors in cascade, each multiplying by its bit's factor, give geometric
* bands. A bit switches the gate of its leg, so no switch sits in a current path,
* and every leg is built from the unit finger of its stage. The nmos stages are
* cascoded because their drains sit far above the diode voltage.
XMKN0 ctl vbn x0 vss sg13_lv_nmos w=24u l=0.5u ng=8            ; cascode of the control diode
XMN0 x0 ctl vss vss sg13_lv_nmos w=24u l=1u ng=8               ; control diode, 3 um fingers
XMKN1A p1 vbn x1a vss sg13_lv_nmos w=24u l=0.5u ng=8
XMN1A x1a ctl vss vss sg13_lv_nmos w=24u l=1u ng=8             ; unit
XMKN1B p1 vbn x1b vss sg13_lv_nmos w=3u l=0.5u ng=1
XMN1B x1b g1 vss vss sg13_lv_nmos w=3u l=1u ng=1               ; b1 leg, x1.125
XMN1G ctl b1 g1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; b1 gate switch
XMP1G ctl b1b g1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1O g1 b1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 p1 p1 vdd vdd sg13_lv_pmos w=32u l=1u ng=16               ; diode, 2 um fingers
XMP2A n2 p1 vdd vdd sg13_lv_pmos w=32u l=1u ng=16              ; unit
XMP2B n2 g2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1                ; b0 leg, x1.0625
XMN2G p1 b0 g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; b0 gate switch
XMP2G p1 b0b g2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2O g2 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMKN2 n2 vbn x2 vss sg13_lv_nmos w=24u l=0.5u ng=8
XMN2 x2 n2 vss vss sg13_lv_nmos w=24u l=1u ng=8                ; diode
XMKN3A p3 vbn x3a vss sg13_lv_nmos w=24u l=0.5u ng=8
XMN3A x3a n2 vss vss sg13_lv_nmos w=24u l=1u ng=8              ; unit
XMKN3B p3 vbn x3b vss sg13_lv_nmos w=6u l=0.5u ng=2
XMN3B x3b g3 vss vss sg13_lv_nmos w=6u l=1u ng=2               ; b2 leg, x1.25
XMN3G n2 b2 g3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; b2 gate switch
XMP3G n2 b2b g3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3O g3 b2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 p3 p3 vdd vdd sg13_lv_pmos w=32u l=1u ng=16               ; diode
XMP4A nb p3 vdd vdd sg13_lv_pmos w=32u l=1u ng=16              ; unit
XMP4B nb g4 vdd vdd sg13_lv_pmos w=18u l=1u ng=9               ; b3 leg, x1.5625
XMN4G p3 b3 g4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; b3 gate switch
XMP4G p3 b3b g4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP4O g4 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---------- ring bias
XMNB nb nb vss vss sg13_lv_nmos w=6u l=0.5u ng=2               ; ring nmos bias diode, starver length
XMN5 pb nb vss vss sg13_lv_nmos w=6u l=0.5u ng=2               ; 1:1 copy for the pmos side
XMPB pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4              ; ring pmos bias diode, starver length

* ---------- ring
* Two rings of four starved inverters, o0 o5 o2 o7 and o4 o1 o6 o3, closed through each
* other, so every node o(k) is driven from o(k+3) and held against its complement o(k+4)
* by a weaker cross-coupled inverter. That pair makes the common-mode state unstable.
* In idle o0..o3 are pulled low and o4..o7 high, a differential state from which the
* ring starts at once. Every node carries one pull-down and one pull-up for equal load.
* The starvers have the length of the bias diodes, because a shorter starver changes
* its current ratio with temperature.

* o0
XMSP0 sp0 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN0 sn0 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN0 sn0 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP0 o0 o3 sp0 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN0 o0 o3 sn0 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP0 lp0 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN0 ln0 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP0 o0 o4 lp0 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN0 o0 o4 ln0 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN0 o0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP0 o0 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load

* o1
XMSP1 sp1 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN1 sn1 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN1 sn1 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP1 o1 o4 sp1 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN1 o1 o4 sn1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP1 lp1 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN1 ln1 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP1 o1 o5 lp1 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN1 o1 o5 ln1 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN1 o1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP1 o1 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load

* o2
XMSP2 sp2 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN2 sn2 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN2 sn2 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP2 o2 o5 sp2 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN2 o2 o5 sn2 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP2 lp2 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN2 ln2 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP2 o2 o6 lp2 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN2 o2 o6 ln2 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN2 o2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP2 o2 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load

* o3
XMSP3 sp3 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN3 sn3 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN3 sn3 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP3 o3 o6 sp3 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN3 o3 o6 sn3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP3 lp3 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN3 ln3 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP3 o3 o7 lp3 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN3 o3 o7 ln3 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN3 o3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; idle low, minimum load
XMIP3 o3 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; dummy, equal load

* o4
XMSP4 sp4 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN4 sn4 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN4 sn4 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP4 o4 o7 sp4 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN4 o4 o7 sn4 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP4 lp4 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN4 ln4 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP4 o4 o0 lp4 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN4 o4 o0 ln4 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN4 o4 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP4 o4 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load

* o5
XMSP5 sp5 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN5 sn5 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN5 sn5 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP5 o5 o0 sp5 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN5 o5 o0 sn5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP5 lp5 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN5 ln5 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP5 o5 o1 lp5 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN5 o5 o1 ln5 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN5 o5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP5 o5 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load

* o6
XMSP6 sp6 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN6 sn6 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN6 sn6 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP6 o6 o1 sp6 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN6 o6 o1 sn6 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP6 lp6 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN6 ln6 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP6 o6 o2 lp6 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN6 o6 o2 ln6 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN6 o6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP6 o6 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load

* o7
XMSP7 sp7 pb vdd vdd sg13_lv_pmos w=29.46u l=0.5u ng=4                ; driver starver, 1.67x for the drawn ring's wiring
XMSN7 sn7 nb vss vss sg13_lv_nmos w=10.05u l=0.5u ng=2                ; driver starver, 1.67x for the drawn ring's wiring less the pn starver
XMPN7 sn7 pn vss vss sg13_lv_nmos w=1u l=0.5u ng=1                   ; proportional starver, one unit of pn
XMDP7 o7 o2 sp7 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1           ; driver, wide so the starver limits
XMDN7 o7 o2 sn7 vss sg13_lv_nmos w=1.75u l=0.13u ng=1          ; driver, half the pmos width
XMLP7 lp7 pb vdd vdd sg13_lv_pmos w=11.78u l=0.5u ng=2                ; cross-coupling starver, 0.4 of the driver
XMLN7 ln7 nb vss vss sg13_lv_nmos w=4.42u l=0.5u ng=1                 ; cross-coupling starver, 0.4 of the driver
XMCP7 o7 o3 lp7 vdd sg13_lv_pmos w=1.75u l=0.13u ng=1          ; cross-coupling, half the driver
XMCN7 o7 o3 ln7 vss sg13_lv_nmos w=1.05u l=0.13u ng=1          ; cross-coupling, 0.6 of the nmos driver
XMIN7 o7 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; dummy, equal load
XMIP7 o7 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1           ; idle high, minimum load

.ends vco
