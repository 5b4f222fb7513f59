* pulse at the receive pads, channel into the IBIS pad load, bits of pulse_data.spice
* Ideal elements only, so the corner header and cells are left out to save their load time.
.param tstop=81.1n cpad=200f rterm=50
.csparam tstop={tstop}

* bench transmitters and channel into rxp and rxn
.include pulse_data.spice

* receive pads as ami/okapi_rx.ibs loads them
Cibs_p rxp 0 {cpad}
Cibs_n rxn 0 {cpad}
Ribs_p rxp 0 {rterm}
Ribs_n rxn 0 {rterm}

.save v(rxp) v(rxn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p $&tstop 0 20p
wrdata out.txt v(rxp) v(rxn)
quit
.endc
.end
