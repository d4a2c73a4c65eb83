# rows for the results table test
kind = "models"

[[spec]]
name = "reg9"
figure = "reg9.vout_mean"
corners = ["tt", "ss_cold"]
min = 8.73
max = 9.27
unit = "V"

[[bench]]
name = "slope"
deck = "benches/slope.sp"

[[spec]]
name = "slope"
figure = "slope.vout_change_pct"
max = 3
unit = "%"

[[spec]]
name = "reg9_mismatch"
figure = "trip.vset9_v"
min = 8.73
samples = 30

[[spec]]
name = "idd_stretch"
figure = "reg9.idd_ua"
max = 40
stretch = true
corners = ["tt"]
