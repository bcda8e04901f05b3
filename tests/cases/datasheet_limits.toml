# Three corners and one row of each kind the datasheet table reads
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test file: \"quoted\" text # not a comment"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"              # comment after a value
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 16
unit = "dB"

[[spec]]
name = "gain_highest"
figure = "rf.gain_db"
max = 60
stretch = true
unit = "dB"

[[goal]]
figure = "gain_spread_db"
value = "spec.gain_highest - spec.gain"
max = 3

[[spec]]
name = "nf"
figure = "rf.nf_db"
max = 4.5
unit = "dB"

[[spec]]
name = "icp1db"
figure = "p1db.icp1db_dbm"
min = -24
unit = "dBm"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 10
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "rf.gain_db"
min = 16
unit = "dB"
samples = 3
