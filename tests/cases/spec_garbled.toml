# ---------------------------------------------------------------------------
# mimga.limits.toml      Front-end path specification table
# ---------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.8
temp    = 100
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.8
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.8
temp    = 100
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.8
temp    = -40
res     = "low"
cap     = "low"

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------
[[spec]]
name   = "gm"
cell   = "gm_stage"
figure = "gm.gm_ms"
min    = 0.40 mS
max    = 0.60
unit   = "mS"
about  = "differential Gm, (iop - ion)/(vip - vin) at 10 MHz, outputs held at vout_cm by ideal sources"

[[spec]]
name   = "iip3"
cell   = "gm_stage"
figure = "iip3.iip3_dbm"
min    = 10
unit   = "dBm"
about  = "two tones at 99 and 101 MHz, 50 ohm reference, outputs held at vout_cm by ideal sources"

[[spec]]
name   = "noise"
cell   = "gm_stage"
figure = "noise.in_pa"
max    = 5
unit   = "pA/sqrt(Hz)"
about  = "noise of the differential output current iop - ion at 100 MHz"

[[spec]]
name   = "bandwidth"
cell   = "gm_stage"
figure = "gm.bw_mhz"
min    = 500
unit   = "MHz"
about  = "edge of the band where |Gm| stays within 3 dB of its 10 MHz value, swept to 20 GHz"

[[spec]]
name   = "supply_current"
cell   = "gm_stage"
figure = "gm.idd_ma"
max    = 1.0
unit   = "mA"
about  = "current from VDD, bias included"

[[spec]]
name   = "psrr"
cell   = "gm_stage"
figure = "psrr.psrr_db"
min    = 40
unit   = "dB"
about  = "differential supply rejection referred to the input, ripple on VDD at 20 MHz, no mismatch"

[[spec]]
name      = "psrr_mc"
cell      = "gm_stage"
figure    = "psrr.psrr_db"
min       = 30
samples   = 40
statistic = "3sigma"
unit      = "dB"
about     = "mean minus 3 sigma over 40 fixed-seed mismatch samples"

[[spec]]
name      = "psrr_mc_corners"
cell      = "gm_stage"
figure    = "psrr.psrr_db"
min       = 30
samples   = 40
statistic = "3sigma"
corners   = ["ss_hot", "ff_cold"]
reason    = "mismatch is also judged at the two corners with the widest resistor spread"
unit      = "dB"
about     = "mean minus 3 sigma over 40 fixed-seed mismatch samples"

[[spec]]
name   = "startup"
cell   = "gm_stage"
figure = "startup.bias_ratio"
min    = 0.8
about  = "bias current after a VDD ramp from 0 V, over its sized value at that corner"

# ---------------------------------------------------------------------------
# Stretch rows
# ---------------------------------------------------------------------------
[[spec]]
name    = "flicker_corner"
cell    = "gm_stage"
figure  = "noise.fcorner_mhz"
max     = 10
stretch = true
unit    = "MHz"
about   = "frequency where the output noise density is sqrt(2) times its 100 MHz value"

[[spec]]
name    = "ro_cs"
cell    = "fe_path"
figure  = "droop.rocs_ns"
min     = 100
stretch = true
unit    = "ns"
about   = "output resistance of gm_stage times Cs, against five 20 ns windows"
