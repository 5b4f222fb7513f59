* ---------------------------------------------------------------------------
* bias.sp  current mirrors, vcm and vc_mid dividers
* ---------------------------------------------------------------------------
.subckt bias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd vss

* enable inverter
XMPI enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ logic only, min length
XMNI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ logic only, min length

* reference: bench current into the NMOS diode, 2:5 copy into the PMOS diode
XMN0 ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=5     $ 10 uA/um, moderate inversion, long for mirror accuracy
XMN1 pbias ibias vss vss sg13_lv_nmos w=2u l=1u ng=2     $ 2/5 of MN0 gives 20 uA, same finger for matching
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4     $ 5 uA/um, vsg 0.63 to 0.72 V over corners, long for accuracy

* 20 uA outputs
XMP1 ib_ctle pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4   $ 1:1 with MP0, vsd matched to the consumer diode
XMP2 ib_vco  pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4   $ 1:1 with MP0
XMP3 ib_cp   pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4   $ 1:1 with MP0

* shutdown
XMN2 ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ sinks the bench current, pulls the mirror gate low
XMP4 pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ lifts the PMOS gate to vdd, outputs off

* vcm = 2/3 vdd from three unit rppd of 10.3 kOhm
XMP5 vtop1 enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8   $ about 120 Ohm on, 0.4 % of the divider
XR1 vtop1 vcm vss rppd w=0.5u l=20u b=0                  $ unit resistor, 39 uA in the divider
XR2 vcm   vcm_a vss rppd w=0.5u l=20u b=0                $ unit resistor
XR3 vcm_a vss vss rppd w=0.5u l=20u b=0                  $ unit resistor
XC1 vcm vss cap_cmim w=36u l=36u                         $ 1.9 pF holds vcm against pad common-mode steps

* vc_mid = vdd/2 from four unit rppd
XMP6 vtop2 enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8   $ about 120 Ohm on, 0.3 % of the divider
XR4 vtop2 vmid_a vss rppd w=0.5u l=20u b=0               $ unit resistor, 29 uA in the divider
XR5 vmid_a vc_mid vss rppd w=0.5u l=20u b=0              $ unit resistor
XR6 vc_mid vmid_b vss rppd w=0.5u l=20u b=0              $ unit resistor
XR7 vmid_b vss vss rppd w=0.5u l=20u b=0                 $ unit resistor
XC2 vc_mid vss cap_cmim w=26u l=26u                      $ 1 pF holds vc_mid against the pump switch charge

* wire loads
Cw_nbias ibias  vss {wire*10f}
Cw_pbias pbias  vss {wire*15f}
Cw_vcm   vcm    vss {wire*30f}
Cw_vcmid vc_mid vss {wire*30f}

.ends bias
