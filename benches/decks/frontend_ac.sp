* frontend ac, pads to ctle output from 50 ohm per side, and a lone pad
.include header.spice
.include cells.spice
.param ibench=50u rsource=50

* supplies and bias, outputs into monitor sources
Vdd_ctle vdd 0 {vdd}
Vdd_bias vddb 0 {vdd}
Ven en 0 {vdd}
Ibias vddb ibias {ibench}
Xbias ibias en ib_ctle_b ib_vco ib_cp vcm vc_mid vddb 0 bias
Vm_ctle ib_ctle_b ib_ctle 0
Vm_vco ib_vco ld_vco 0
Vm_cp ib_cp ld_cp 0
XMld_vco ld_vco ld_vco 0 0 sg13_lv_nmos w=2u l=1u ng=2
XMld_cp ld_cp ld_cp 0 0 sg13_lv_nmos w=2u l=1u ng=2

* pads from 50 ohm per side through the board coupling capacitors
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp xp {rsource}
Rsn srcn xn {rsource}
Ccp xp padp 1u
Ccn xn padn 1u
Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm 0 term
Xctle corep coren outp outn ib_ctle vdd 0 ctle

* route and eight slicers in reset
Cw_rp outp 0 {wire*30f}
Cw_rn outn 0 {wire*30f}
Vdd_slicer vdds 0 {vdd}
Vclk_lo clk_lo 0 0
Xsl0 outp outn clk_lo q0 qb0 vdds 0 slicer
Xsl1 outp outn clk_lo q1 qb1 vdds 0 slicer
Xsl2 outp outn clk_lo q2 qb2 vdds 0 slicer
Xsl3 outp outn clk_lo q3 qb3 vdds 0 slicer
Xsl4 outp outn clk_lo q4 qb4 vdds 0 slicer
Xsl5 outp outn clk_lo q5 qb5 vdds 0 slicer
Xsl6 outp outn clk_lo q6 qb6 vdds 0 slicer
Xsl7 outp outn clk_lo q7 qb7 vdds 0 slicer

* lone pad, core open, for its capacitance at 2/3 vdd
Vpad padc 0 dc {2*vdd/3} ac 1
Xpad padc core_open vdd 0 rx_pad

.save v(srcp) v(srcn) v(xp) v(xn) v(padp) v(padn) v(vcm) v(outp) v(outn) i(vpad)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 40 1e6 2e10
wrdata out.txt v(srcp) v(srcn) v(xp) v(xn) v(padp) v(padn) v(vcm) v(outp) v(outn) i(vpad)
quit
.endc
.end
