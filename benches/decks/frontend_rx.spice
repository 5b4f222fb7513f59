* ---------------------------------------------------------------------------
* frontend_rx.spice  lane front end with eight slicers in reset
* ---------------------------------------------------------------------------

* supply and bias as in the lane
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Ibench vdd ibias 50u
Rbench vdd ibias 2Meg
Ven en_src 0 {vdd}
Ren en_src en 100
Xbias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd 0 bias
Rvco ib_vco 0 25k
Rcp ib_cp 0 25k

* pads, termination, ctle
Xpadp rxp rxp_core vdd 0 rx_pad
Xpadn rxn rxn_core vdd 0 rx_pad
Xterm rxp_core rxn_core vcm 0 term
Xctle rxp_core rxn_core vs_p vs_n ib_ctle vdd 0 ctle

* eight slicers resting in reset as the load
Vclk clk 0 0
Xslicer0 vs_p vs_n clk q0 qb0 vdd 0 slicer
Xslicer1 vs_p vs_n clk q1 qb1 vdd 0 slicer
Xslicer2 vs_p vs_n clk q2 qb2 vdd 0 slicer
Xslicer3 vs_p vs_n clk q3 qb3 vdd 0 slicer
Xslicer4 vs_p vs_n clk q4 qb4 vdd 0 slicer
Xslicer5 vs_p vs_n clk q5 qb5 vdd 0 slicer
Xslicer6 vs_p vs_n clk q6 qb6 vdd 0 slicer
Xslicer7 vs_p vs_n clk q7 qb7 vdd 0 slicer
