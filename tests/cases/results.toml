# rows for the results-table tests
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1
unit = "%"

[[spec]]
name = "margin"
figure = "opamp_loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "spread"
figure = "ac.f0_khz"
stretch = true
unit = "kHz"

[[spec]]
name = "stretch"
figure = "supply.idd_ua"
max = 30
stretch = true
unit = "uA"
