* eye_timing, front end driven with the lane bits of eye_timing_data.spice
.include header.spice
.include cells.spice
.param tstop=47n
.csparam tstop={tstop}

* front end and slicer load
.include frontend_rx.spice

* bench transmitters and channel into rxp and rxn
.include eye_timing_data.spice

.save v(vs_p) v(vs_n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p $&tstop 0 20p
wrdata out.txt v(vs_p) v(vs_n)
quit
.endc
.end
