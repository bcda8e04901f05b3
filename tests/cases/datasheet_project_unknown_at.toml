# The project configuration with an at key the table does not know (gain)
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "rf"
command = "tclsh bench/rf.tcl"
cell = "lna_top"

[[spec]]
name = "idd_full"
figure = "rf.idd_ma"
min = 2.0
max = 3.0
unit = "mA"

[[spec]]
name = "gain_low"
figure = "rf.gain_db"
at = {gain = 1}
min = 16
unit = "dB"

[[spec]]
name = "gain_low_highest"
figure = "rf.gain_db"
at = {gain = 1}
max = 60
stretch = true
unit = "dB"

[[goal]]
figure = "spread_low_db"
value = "spec.gain_low_highest - spec.gain_low"
max = 3
