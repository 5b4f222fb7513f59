* frontend dc, loaded ctle swept across a differential input at vcm
.include header.spice
.include cells.spice
.param ibench=50u vdmax=0.8 vdstep=5m
.csparam vdlow={-vdmax}
.csparam vdhigh={vdmax+vdstep/2}
.csparam vdstep={vdstep}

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

* inputs at vcm, split by a floating differential source
Vdiff inp_d vcm dc 0
Ediff inn_d vcm vcm inp_d 0.5
Ehalf inp_h vcm inp_d vcm 0.5
Xctle inp_h inn_d outp outn ib_ctle vdd 0 ctle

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

.save v(inp_h) v(inn_d) v(outp) v(outn) v(vcm) v(vc_mid)
.save i(vdd_ctle) i(vdd_bias) i(vm_ctle) i(vm_vco) i(vm_cp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vdiff $&vdlow $&vdhigh $&vdstep
wrdata out.txt v(inp_h) v(inn_d) v(outp) v(outn) v(vcm) v(vc_mid)
+ i(vdd_ctle) i(vdd_bias) i(vm_ctle) i(vm_vco) i(vm_cp)
quit
.endc
.end
