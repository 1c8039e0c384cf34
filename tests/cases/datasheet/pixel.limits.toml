# Datasheet cases: corners and rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.9
temp = 85

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.9
temp = -20

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 2.1
temp = -20

[[spec]]
name = "lna_gain"
figure = "lna.gain_db"
min = 25
unit = "dB"

[[spec]]
name = "responsivity"
figure = "resp.responsivity_mvw"
min = 1.0
unit = "MV/W"

[[spec]]
name = "wakeup"
figure = "wake.wakeup_ns"
max = 1000
unit = "ns"

[[spec]]
name = "pd_current"
figure = "pdown.ipd_na"
max = 1000
unit = "nA"
at = {temp = 85}

[[spec]]
name = "active_power"
figure = "wake.power_mw"
max = 60
unit = "mW"
corners = ["tt"]

[[spec]]
name = "lna_stability"
figure = "lna.mu_min"
min = 1.0

[[spec]]
name = "model_agreement"
figure = "model.resp_error_pct"
max = 15
unit = "%"

[[spec]]
name = "netd"
figure = "model.netd_k"
max = 1.0
unit = "K"
stretch = true

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 50
unit = "mV"
samples = 20
statistic = "3sigma"
stretch = true
