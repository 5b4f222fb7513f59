* ---------------------------------------------------------------------------
* cp.sp  current-steering charge pump with hold switch
* ---------------------------------------------------------------------------
* Loop numbers, Kvco 200 MHz/V
*   PLL of four     Ipfd 100 uA, R 4.95 kOhm, C1 24 pF: zeta 0.86, 5.2 MHz (-3 dB)
*   phase loop      Ibb 1 uA per slice on C1: full vote 0.33 mV (67 kHz) per
*                   2 ns, 1/56 of the 3.75 MHz proportional step; +1000 ppm
*                   (2.5 mV) takes eight full votes
*   headroom        vdd 1.14 V, vctrl 0.35 to 0.85 V: PMOS sources 0.29 V,
*                   NMOS stacks 0.35 V (0.12 V bottom, 0.23 V cascode+switch)
.subckt cp pup pdn up0 up1 up2 up3 dn0 dn1 dn2 dn3 fa_sel vc_hold vc_mid ib_cp vctrl vdd vss

* NMOS reference, cascode gate lifted by RB
XRB ib_cp nbot vss rppd w=0.5u l=14u b=0                           $ 0.15 V at 20 uA puts the bottom vds near 0.12 V
XMR0 nr nbot vss vss sg13_lv_nmos w=20u l=2u ng=20                 $ 20 units of 1 uA, weak inversion
XMR0C nbot ib_cp nr vss sg13_lv_nmos w=20u l=0.5u ng=20            $ cascode unit, same in every NMOS leg
XMR1 nr1 nbot vss vss sg13_lv_nmos w=20u l=2u ng=20                $ 20 units feed the PMOS diode
XMR1C pb ib_cp nr1 vss sg13_lv_nmos w=20u l=0.5u ng=20             $ cascode
XMR2 pb pb vdd vdd sg13_lv_pmos w=40u l=4u ng=20                   $ PMOS diode, 1 uA per 2 um unit

* pfd sources
XMSU cu_fa pb vdd vdd sg13_lv_pmos w=200u l=4u ng=100              $ 100 units, long for output resistance
XMSD nd_fa nbot vss vss sg13_lv_nmos w=100u l=2u ng=100            $ 100 units
XMSDC cd_fa ib_cp nd_fa vss sg13_lv_nmos w=100u l=0.5u ng=100      $ cascode, needs 0.1 V above nd_fa

* bang-bang sources, one unit each
XMBU0 cu0 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1                   $ one PMOS unit
XMBU1 cu1 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1                   $ one PMOS unit
XMBU2 cu2 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1                   $ one PMOS unit
XMBU3 cu3 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1                   $ one PMOS unit
XMBD0 nd0 nbot vss vss sg13_lv_nmos w=1u l=2u ng=1                 $ one NMOS unit
XMBD0C cd0 ib_cp nd0 vss sg13_lv_nmos w=1u l=0.5u ng=1             $ cascode unit
XMBD1 nd1 nbot vss vss sg13_lv_nmos w=1u l=2u ng=1                 $ one NMOS unit
XMBD1C cd1 ib_cp nd1 vss sg13_lv_nmos w=1u l=0.5u ng=1             $ cascode unit
XMBD2 nd2 nbot vss vss sg13_lv_nmos w=1u l=2u ng=1                 $ one NMOS unit
XMBD2C cd2 ib_cp nd2 vss sg13_lv_nmos w=1u l=0.5u ng=1             $ cascode unit
XMBD3 nd3 nbot vss vss sg13_lv_nmos w=1u l=2u ng=1                 $ one NMOS unit
XMBD3C cd3 ib_cp nd3 vss sg13_lv_nmos w=1u l=0.5u ng=1             $ cascode unit

* pfd steering
XMFU1 vctrl fub cu_fa vdd sg13_lv_pmos w=16u l=0.13u ng=4          $ wide for a small drop at 100 uA
XMFU2 du_fa fu cu_fa vdd sg13_lv_pmos w=16u l=0.13u ng=4           $ dummy, same size as the output switch
XMFD1 vctrl fd cd_fa vss sg13_lv_nmos w=8u l=0.13u ng=2            $ wide for a small drop at 100 uA
XMFD2 dd_fa fdb cd_fa vss sg13_lv_nmos w=8u l=0.13u ng=2           $ dummy, same size as the output switch

* bang-bang steering
XMUO0 vctrl bu0b cu0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ 1 uA needs no width
XMUD0 du_bb bu0 cu0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ dummy
XMUO1 vctrl bu1b cu1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ 1 uA needs no width
XMUD1 du_bb bu1 cu1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ dummy
XMUO2 vctrl bu2b cu2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ 1 uA needs no width
XMUD2 du_bb bu2 cu2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ dummy
XMUO3 vctrl bu3b cu3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ 1 uA needs no width
XMUD3 du_bb bu3 cu3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ dummy
XMDO0 vctrl bd0 cd0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ 1 uA needs no width
XMDD0 dd_bb bd0b cd0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ dummy
XMDO1 vctrl bd1 cd1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ 1 uA needs no width
XMDD1 dd_bb bd1b cd1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ dummy
XMDO2 vctrl bd2 cd2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ 1 uA needs no width
XMDD2 dd_bb bd2b cd2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ dummy
XMDO3 vctrl bd3 cd3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1           $ 1 uA needs no width
XMDD3 dd_bb bd3b cd3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ dummy

* dummy loads near mid-rail
XMLU1 du_fa du_fa vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1          $ about 0.6 V at 100 uA
XMLD1 dd_fa dd_fa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4           $ about 0.6 V below vdd at 100 uA
XMLU2 du_bb du_bb vss vss sg13_lv_nmos w=1u l=4u ng=1              $ about 0.6 V at 4 uA
XMLD2 dd_bb dd_bb vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1            $ about 0.6 V below vdd at 4 uA

* mode enables
XMI1N fa_selb fa_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ logic, min length
XMI1P fa_selb fa_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ logic, min length
XMI2N holdb vc_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ logic, min length
XMI2P holdb vc_hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ logic, min length
XMG1N1 fa_en fa_selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ logic, min length
XMG1N2 fa_en vc_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ logic, min length
XMG1P1 g1m fa_selb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ logic, stacked PMOS doubled
XMG1P2 fa_en vc_hold g1m vdd sg13_lv_pmos w=2u l=0.13u ng=1        $ logic, stacked PMOS doubled
XMG2N1 bb_en fa_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ logic, min length
XMG2N2 bb_en vc_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ logic, min length
XMG2P1 g2m fa_sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ logic, stacked PMOS doubled
XMG2P2 bb_en vc_hold g2m vdd sg13_lv_pmos w=2u l=0.13u ng=1        $ logic, stacked PMOS doubled

* pfd gating
XMG3N1 fub pup g3m vss sg13_lv_nmos w=4u l=0.13u ng=1              $ logic, stacked NMOS doubled
XMG3N2 g3m fa_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMG3P1 fub pup vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1              $ logic, min length
XMG3P2 fub fa_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1            $ logic, min length
XMI3N fu fub vss vss sg13_lv_nmos w=2u l=0.13u ng=1                $ drives the 16 um dummy
XMI3P fu fub vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                $ drives the 16 um dummy
XMG4N1 fdb pdn g4m vss sg13_lv_nmos w=2u l=0.13u ng=1              $ logic, stacked NMOS doubled
XMG4N2 g4m fa_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMG4P1 fdb pdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              $ logic, min length
XMG4P2 fdb fa_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ logic, min length
XMI4N fd fdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1                $ drives the 8 um switch
XMI4P fd fdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                $ drives the 8 um switch

* bang-bang gating
XMU0N1 bu0b up0 u0m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMU0N2 u0m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMU0P1 bu0b up0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMU0P2 bu0b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XMV0N bu0 bu0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XMV0P bu0 bu0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMU1N1 bu1b up1 u1m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMU1N2 u1m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMU1P1 bu1b up1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMU1P2 bu1b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XMV1N bu1 bu1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XMV1P bu1 bu1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMU2N1 bu2b up2 u2m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMU2N2 u2m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMU2P1 bu2b up2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMU2P2 bu2b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XMV2N bu2 bu2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XMV2P bu2 bu2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMU3N1 bu3b up3 u3m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMU3N2 u3m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMU3P1 bu3b up3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMU3P2 bu3b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XMV3N bu3 bu3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XMV3P bu3 bu3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMD0N1 bd0b dn0 d0m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMD0N2 d0m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMD0P1 bd0b dn0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMD0P2 bd0b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XME0N bd0 bd0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XME0P bd0 bd0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMD1N1 bd1b dn1 d1m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMD1N2 d1m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMD1P1 bd1b dn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMD1P2 bd1b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XME1N bd1 bd1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XME1P bd1 bd1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMD2N1 bd2b dn2 d2m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMD2N2 d2m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMD2P1 bd2b dn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMD2P2 bd2b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XME2N bd2 bd2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XME2P bd2 bd2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length
XMD3N1 bd3b dn3 d3m vss sg13_lv_nmos w=1u l=0.13u ng=1             $ logic, stacked NMOS doubled
XMD3N2 d3m bb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ logic, stacked NMOS doubled
XMD3P1 bd3b dn3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             $ logic, min length
XMD3P2 bd3b bb_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ logic, min length
XME3N bd3 bd3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ logic, min length
XME3P bd3 bd3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              $ logic, min length

* hold switch
XMH1 vctrl vc_hold vc_mid vss sg13_lv_nmos w=2u l=0.13u ng=1       $ small against the 10 kOhm vc_mid divider
XMH2 vctrl holdb vc_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1         $ PMOS half for the top of the range

* wire loads
Cw_vctrl   vctrl   vss {wire*30f}
Cw_ib_cp   ib_cp   vss {wire*20f}
Cw_pb      pb      vss {wire*20f}
Cw_cu_fa   cu_fa   vss {wire*5f}
Cw_cd_fa   cd_fa   vss {wire*5f}
Cw_fa_en   fa_en   vss {wire*10f}
Cw_bb_en   bb_en   vss {wire*10f}

.ends cp
