| ---------------------------------------------------------------------------
| okapi_rx.ibs  IBIS model of the okapi-lock receive pads
| ---------------------------------------------------------------------------
[IBIS Ver]      7.0
[File Name]     okapi_rx.ibs
[File Rev]      1.0
[Source]        okapi-lock: rx_pad and term schematics on IHP SG13G2, CTLE and CDR in okapi_rx.so
[Notes]
The pads load the channel with C_comp and a 50 Ohm termination per side to
vcm, and okapi_rx.so applies the CTLE, the slicers and the CDR. Install
okapi_rx.so and okapi_rx.ami beside this file.
[Disclaimer]    Figures from simulation only, no silicon has been measured.
[Component]     okapi_lock_rx
[Manufacturer]  okapi-lock
[Package]
| variable      typ       min       max
R_pkg           0         0         0
L_pkg           0nH       0nH       0nH
C_pkg           0pF       0pF       0pF

[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1p     rxp          okapi_rx
1n     rxn          okapi_rx

| vdiff is the specification's bound on slicer offset
[Diff Pin]  inv_pin  vdiff   tdelay_typ  tdelay_min  tdelay_max
1p          1n       0.02V   NA          NA          NA

[Model]         okapi_rx
Model_type      Input_diff
| variable      typ       min       max
C_comp          200fF     200fF     200fF

[Algorithmic Model]
Executable Linux_gcc12_64 okapi_rx.so okapi_rx.ami
[End Algorithmic Model]

| min is ss_hot and max is ff_cold
[Temperature Range]  27        105       -40
[Voltage Range]      1.2       1.14      1.26

| 50 Ohm to vcm (0.80, 0.76 and 0.84 V)
[GND Clamp]
| voltage   I(typ)      I(min)      I(max)
-1.20       -40.00mA    -39.20mA    -40.80mA
 0.00       -16.00mA    -15.20mA    -16.80mA
 0.80         0.00mA      0.80mA     -0.80mA
 1.20         8.00mA      8.80mA      7.20mA
 2.40        32.00mA     32.80mA     31.20mA

[END]
