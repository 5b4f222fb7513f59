* ---------------------------------------------------------------------------
* term.sp  50 Ohm differential termination to vcm
* ---------------------------------------------------------------------------
.subckt term inp inn vcm vss

* The pad resistor (4.4 Ohm) is in series, so each leg is 45.6 Ohm and the pad sees 50 Ohm.
XR1 inp vcm vss rppd w=12u l=1.84u b=0                  $ 45.6 Ohm, 12 um wide for matching and current
XR2 inn vcm vss rppd w=12u l=1.84u b=0                  $ 45.6 Ohm, same as XR1

* centre tap decoupling
XC1 vcm vss cap_cmim w=52u l=52u                        $ 4 pF, 40 Ohm common mode at 1 GHz

Cw_inp inp vss {wire*10f}
Cw_inn inn vss {wire*10f}

.ends term
