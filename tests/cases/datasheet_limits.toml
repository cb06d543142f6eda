# corners and rows of a small configuration
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a reason"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 60
cap = "wcs"

[[spec]]
name = "rising_max"
figure = "bench.rising"
max = 10
unit = "uA"
about = "largest value last"

[[spec]]
name = "falling_max"
figure = "bench.falling"
max = 10
unit = "uA"
about = "largest value first"

[[spec]]
name = "rising_min"
figure = "bench.rising"
min = 5
unit = "dB"
about = "smallest value first"

[[spec]]
name = "falling_min"
figure = "bench.falling"
min = 5
unit = "dB"
about = "smallest value last"

[[spec]]
name = "band"
figure = "gain.hg_mv_fc"
min = 140
max = 230
unit = "mV/fC"
about = "two-sided, nearest the upper limit"

[[spec]]
name = "spread"
figure = "swpt.q_sw_fc"
statistic = "sigma/mean"
max = 0.05
samples = 30
corners = ["slow"]
reason = "mismatch at slow only"
unit = "sigma/mean"
about = "spread over mismatch"

[[spec]]
name = "beyond"
figure = "noise.enc_e"
max = 40
unit = "e-"
about = "missed at one corner"

[[spec]]
name = "stretch"
figure = "noise.enc_e"
max = 20
unit = "e-"
stretch = true
about = "stretch, \"quoted\" text"

[[spec]]
name = "later"
figure = "model.gain_error_pct"
max = 3
unit = "%"
about = "not measured yet"
