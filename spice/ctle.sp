* ---------------------------------------------------------------------------
* ctle.sp  source-degenerated CTLE stage
* ---------------------------------------------------------------------------
.subckt ctle inp inn outp outn ib_ctle vdd vss

* loads
XRL1 vdd outn vss rppd w=4u l=4u b=0                    $ 277 Ohm, sets 0.34 V drop for vocm near 0.86 V
XRL2 vdd outp vss rppd w=4u l=4u b=0                    $ 277 Ohm, same as XRL1
XCL1 outn vss cap_cmim w=11u l=11u                      $ 0.18 pF, output pole near 1.6 GHz puts the peak at 1 GHz
XCL2 outp vss cap_cmim w=11u l=11u                      $ 0.18 pF, same as XCL1

* input pair
* vcm leaves only about 0.2 V under the sources at ss_hot, so the pair runs at low
* overdrive (gm/ID about 12) and the degeneration sets the gain.
XM1 outn inp sp vss sg13_lv_nmos w=120u l=0.13u ng=60   $ 2 um fingers, wide for low vgs at 1.2 mA
XM2 outp inn sn vss sg13_lv_nmos w=120u l=0.13u ng=60   $ same as XM1

* degeneration
XRS sp sn vss rppd w=4u l=4u b=0                        $ 277 Ohm, about 5.5 dB of peaking, 1 dB point near 1.17 Vppd
XCS sp sn cap_cmim w=40u l=40u                          $ 2.4 pF, zero near 240 MHz

* tails, 68 times ib_ctle
XMB ib_ctle ib_ctle vss vss sg13_lv_nmos w=4u l=0.5u ng=2      $ 20 uA diode, 2 um fingers as in the tails
XMT1 sp ib_ctle vss vss sg13_lv_nmos w=272u l=0.5u ng=136      $ 1.2 mA at 0.24 V vds, gm/ID 13 keeps vdsat near 0.15 V
XMT2 sn ib_ctle vss vss sg13_lv_nmos w=272u l=0.5u ng=136      $ same as XMT1

* wire loads
Cw_outp outp    vss {wire*20f}
Cw_outn outn    vss {wire*20f}
Cw_sp   sp      vss {wire*10f}
Cw_sn   sn      vss {wire*10f}
Cw_ib   ib_ctle vss {wire*10f}

.ends ctle
