# ---------------------------------------------------------------------------
# crossings.toml  block benches at crossings of the specified ranges
# ---------------------------------------------------------------------------
# Scratch configuration for hand runs outside CI. It repeats signoff/okapi.toml's
# cells and benches, adds a command bench for each block bench and the corners
# that the locked set leaves out. Run one bench at one corner with
#   signoff sim tests/cases/crossings.toml loop --corner ss_cold --out build/crossings/ss_cold
include = "signoff/okapi.limits.toml"

[library]
cells = ["rx_pad", "term", "ctle", "slicer", "retime", "bbpd", "demux", "pfd",
         "cp", "lf", "vco", "clkbuf", "div4", "refbuf", "bias"]
schematic = "spice/{cell}.sp"

# the drawn VCO, extracted, as in signoff/okapi.toml
[[cell]]
name = "vco"
layout = "build/gds/vco.gds"
parasitics = "c"

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# slow and cold, fast and hot at the low supply
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { wire = 1.1 }

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { wire = 0.9 }

# passives against the transistors, at the locked temperatures
[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.14
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { wire = 0.9 }

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { wire = 1.1 }

# locked process and supply at the other temperatures
[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.2
temp = -40
params = { wire = 1.0 }

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.2
temp = 105
params = { wire = 1.0 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { wire = 0.9 }

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
[[bench]]
name = "blocks"
cell = ["rx_pad", "term", "ctle", "slicer", "retime", "bbpd", "demux", "pfd",
        "cp", "lf", "vco", "clkbuf", "div4", "refbuf", "bias"]
command = "python3 benches/okapi_bench.py blocks"
minutes = 20

[[bench]]
name = "lane"
cell = ["rx_pad", "term", "ctle", "slicer", "retime", "bbpd", "demux", "pfd",
        "cp", "lf", "vco", "clkbuf", "div4", "refbuf", "bias"]
command = "python3 benches/okapi_bench.py lane"
minutes = 30

[[bench]]
name = "vco_band"
cell = ["vco", "clkbuf", "bias"]
command = "python3 benches/vco_band.py"
minutes = 10

[[bench]]
name = "offsets"
cell = "slicer"
command = "python3 benches/offsets.py"
minutes = 5

[[bench]]
name = "frontend"
cell = ["rx_pad", "term", "ctle", "slicer", "bias"]
command = "python3 -m benches.blocks.frontend"
minutes = 5

[[bench]]
name = "slicer"
cell = "slicer"
command = "python3 -m benches.blocks.slicer"
minutes = 5

[[bench]]
name = "digital"
cell = ["slicer", "retime", "bbpd", "demux", "div4", "refbuf", "pfd"]
command = "python3 -m benches.blocks.digital"
minutes = 10

[[bench]]
name = "loop"
cell = ["cp", "lf", "bias"]
command = "python3 -m benches.blocks.loop"
minutes = 5
