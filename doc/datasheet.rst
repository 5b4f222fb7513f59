=====================================
okapi-lock receive lane datasheet
=====================================

1. Description
==============

okapi-lock is a 2 Gb/s NRZ receive slice on IHP SG13G2 1.2 V CMOS. The data path is quarter rate:
eight StrongARM slicers sample the CTLE output on eight phases of a 500 MHz four-stage ring VCO,
0.5 UI apart. A dual-loop CDR recovers the clock. In frequency acquisition a charge-pump PLL
compares the VCO divided by four with the 125 MHz reference. A hysteresis lock detector, counting
2048 reference cycles, declares lock at a difference of at most one count and hands over to the
bang-bang phase loop, which it leaves again only at five counts or more. In the phase loop the
Alexander votes steer a proportional current straight into the ring and pump a small integral
current onto C1.

Every figure in this datasheet comes from the schematic (ngspice transient or AC on the kit's
models, with estimated wire loads), unless it says otherwise. No block is drawn yet, and no model
figure exists yet.

2. Pins
=======

The pins of spice/rx_lane.sp are listed below.

============================ ========= ==============================================================
Pin                          Direction Function
============================ ========= ==============================================================
rxp, rxn                     in        line inputs, AC-coupled on the board, 50 Ω to vcm on chip
ref_in                       in        125 MHz reference
ibias                        in        50 µA bias current from the bench
en                           in        enable, high runs bias and VCO
rst                          in        divider reset, active high
fa_sel                       in        high selects the PLL (pfd, R and C2 in), low the phase loop
vc_hold                      in        high holds vctrl at vc_mid for band search
b3..b0                       in        VCO band, b0 is the LSB
rx_data0..rx_data7           out       recovered data at 250 MHz, rx_data0 earliest
div2, rx_clk                 out       VCO divided by two and by four
vdd, vss                     supply    1.14 to 1.26 V
============================ ========= ==============================================================

3. Operating conditions
=======================

The three locked corners are used for every run.

========= ======= ======= ============ ================ ============
Corner    MOS     vdd     Temperature  rppd, cap_cmim   Wire loads
========= ======= ======= ============ ================ ============
tt        typical 1.20 V  27 °C        typical          1.0
ss_hot    slow    1.14 V  105 °C       +10 %            1.1
ff_cold   fast    1.26 V  −40 °C       −10 %            0.9
========= ======= ======= ============ ================ ============

4. Lane
=======

LANE_TABLE

5. Blocks
=========

BLOCK_TABLE

6. Open items
=============

signoff/pending lists every row of the specification that is not met or not built yet, with its
reason. The bit-by-bit model, the IBIS-AMI model, the logic beyond the lock detector, its
OpenROAD flow and the VCO layout are not built.
