# made-up locked table for tests/records.test
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain"
about = "Gain | at idle"
figure = "ac.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "ft"
about = "Feedthrough"
figure = "x_ft.ft_db"
min = 36
unit = "dB"
samples = 3

[[spec]]
name = "power"
about = "Power"
figure = "power.power_mw"
max = 18
unit = "mW"
corners = ["tt"]
