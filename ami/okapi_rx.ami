| ---------------------------------------------------------------------------
| okapi_rx.ami  AMI parameters of the okapi-lock receive slice
| ---------------------------------------------------------------------------
(okapi_rx
  (Description "okapi-lock 2 Gb/s NRZ receive slice on IHP SG13G2: CTLE, quarter-rate slicers and bang-bang CDR")

  (Reserved_Parameters
    (AMI_Version          (Usage Info) (Type String)  (Value "7.0"))
    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
    (GetWave_Exists       (Usage Info) (Type Boolean) (Value True))
    (Ignore_Bits          (Usage Info) (Type Integer) (Value 32)
      (Description "bits for the phase loop to settle"))
  )

  | Defaults are tt of the sign-off run of commit accc6fc. model/ami.py writes
  | the values of a corner from that corner's model parameters.
  | The vote terms are that run's steps with its random offset split over every vote.
  (Model_Specific

    | front end, pad voltage to slicer input
    (ctle_dc_gain   (Usage In) (Type Float) (Format Value 1.0960)
      (Description "DC gain, V/V"))
    (ctle_zero      (Usage In) (Type Float) (Format Value 2.523e8)
      (Description "zero, Hz"))
    (ctle_pole1     (Usage In) (Type Float) (Format Value 5.437e8)
      (Description "first pole, Hz"))
    (ctle_pole2     (Usage In) (Type Float) (Format Value 1.925e9)
      (Description "second pole, Hz"))
    (ctle_delay     (Usage In) (Type Float) (Format Value 8.04e-12)
      (Description "delay, s"))
    (ctle_offset    (Usage In) (Type Float) (Format Value 0.0)
      (Description "slicer input with both inputs at rest, V"))

    | data rate
    (data_rate      (Usage In) (Type Float) (Format List 2e9 1e9) (Default 2e9)
      (Description "data rate, b/s: 2e9 at full rate, 1e9 at half rate with the ring at 500 MHz"))
    (mux_delay      (Usage In) (Type Float) (Format Range 0.0 -25e-12 1e-9)
      (Description "bbpd input multiplexers' delay added to the vote latency at half rate, s"))

    | samplers, ph0 to ph7
    (phase_delays   (Usage In) (Type Float)
      (Format Table (Labels "s")
        (3.0965e-10) (3.0965e-10) (3.0965e-10) (3.0965e-10)
        (3.0965e-10) (3.0965e-10) (3.0965e-10) (3.0965e-10))
      (Description "ring crossing to sampling instant, clkbuf delay plus slicer aperture"))
    (slicer_offsets (Usage In) (Type Float)
      (Format Table (Labels "V")
        (0.0) (0.0) (0.0) (0.0) (0.0) (0.0) (0.0) (0.0))
      (Description "decision threshold of each slicer"))
    (clkbuf_delay   (Usage In) (Type Float) (Format Value 2.7723e-10)
      (Description "ring crossing to the slicer pins, s"))

    | phase loop
    (latency_ui     (Usage In) (Type Float) (Format Value 18.084)
      (Description "data edge to the ring's change of frequency, UI"))
    (vote_up        (Usage In) (Type Float) (Format Value 0.0070112)
      (Description "fractional change of f for an up vote of all four slices"))
    (vote_dn        (Usage In) (Type Float) (Format Value -0.0086644)
      (Description "fractional change of f for a dn vote of all four slices"))
    (vote_change    (Usage In) (Type Float) (Format Value 0.0)
      (Description "fractional change of f for a vote change of all four slices"))
    (random_offset  (Usage In) (Type Float) (Format Value -0.00082664)
      (Description "mean fractional change of f under random votes"))
    (pump_vote_up   (Usage In) (Type Float) (Format Value 1.0064e-6)
      (Description "integral pump current of an up vote, A"))
    (pump_vote_dn   (Usage In) (Type Float) (Format Value 1.0241e-6)
      (Description "integral pump current of a dn vote, A"))
    (c1             (Usage In) (Type Float) (Format Value 2.4311e-11)
      (Description "loop filter capacitor, F"))
    (vdd            (Usage In) (Type Float) (Format Value 1.2)
      (Description "supply, the upper limit of vctrl, V"))
    (vco_curve      (Usage In) (Type Float)
      (Format Table (Labels "vctrl V" "f Hz")
        (0.35  4.40699e8)
        (0.475 4.73511e8)
        (0.6   5.06260e8)
        (0.725 5.38646e8)
        (0.85  5.69401e8))
      (Description "ring frequency of the chosen band without votes"))
    (ring_start     (Usage In) (Type Float) (Format Value 0.0)
      (Description "first ph0 crossing of the ring, s"))

    | state at the end of each call
    (vctrl          (Usage Out) (Type Float) (Format Value 0.0)
      (Description "loop filter voltage, V"))
    (ring_frequency (Usage Out) (Type Float) (Format Value 0.0)
      (Description "ring frequency with the present votes, Hz"))
  )
)
