| ---------------------------------------------------------------------------
| garbled.ami  AMI file with unbalanced parentheses
| ---------------------------------------------------------------------------
(okapi_rx
  (Reserved_Parameters
    (AMI_Version (Usage Info) (Type String) (Value "7.0"))
    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
    (GetWave_Exists (Usage Info) (Type Boolean) (Value True)))
  (Model_Specific
    (ctle_dc_gain (Usage In) (Type Float) (Format Value 1.1)
    (ctle_zero (Usage In) (Type Float) (Format Value 2.5e8)))
