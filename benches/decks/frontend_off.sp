* frontend bias block disabled, leakage of its current outputs
.include header.spice
.include cells.spice
.param ibench=50u

* supplies, bias with en low, outputs into monitor sources
Vdd_ctle vdd 0 {vdd}
Vdd_bias vddb 0 {vdd}
Ven en 0 0
Ibias vddb ibias {ibench}
Xbias ibias en ib_ctle_b ib_vco ib_cp vcm vc_mid vddb 0 bias
Vm_ctle ib_ctle_b ib_ctle 0
Vm_vco ib_vco ld_vco 0
Vm_cp ib_cp ld_cp 0
XMld_ctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=2u l=1u ng=2
XMld_vco ld_vco ld_vco 0 0 sg13_lv_nmos w=2u l=1u ng=2
XMld_cp ld_cp ld_cp 0 0 sg13_lv_nmos w=2u l=1u ng=2

.save v(vcm) v(vc_mid) i(vm_ctle) i(vm_vco) i(vm_cp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
wrdata out.txt v(vcm) v(vc_mid) i(vm_ctle) i(vm_vco) i(vm_cp)
quit
.endc
.end
