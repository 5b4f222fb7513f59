* ---------------------------------------------------------------------------
* rx_pad.sp  receive pad with ESD diodes
* ---------------------------------------------------------------------------
.subckt rx_pad pad core vdd vss

* primary ESD
XD1 vdd pad vss diodevdd_2kv                           $ pad to vdd, kit 2 kV cell
XD2 vdd pad vss diodevss_2kv                           $ vss to pad, kit 2 kV cell

* pad metal
* The kit's bondpad model is empty, so the pad metal is this estimate. It is sized
* so that the diodes (about 52 fF at 0.8 V) and the pad metal add to 200 fF.
Cpad pad vss {wire*142f}

* series resistor to the core
* A few ohms of wide rppd between the primary diodes and the core nets limits the
* peak current of a CDM discharge into the termination and the ctle gates, while
* it adds under 10 % to the 50 Ohm termination.
XR1 pad core vss rppd w=40u l=0.4u b=0                 $ 4.4 Ohm, 40 um wide for the ESD current

.ends rx_pad
