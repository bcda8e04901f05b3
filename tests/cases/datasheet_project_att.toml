# A project configuration with low-gain rows (at = {att = 1}, and one with
# lp high too), a statistic row, a sample row and a goal on low-gain rows,
# beside one row at the default setting and one in low power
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
at = {lp = 1}
min = 16
unit = "dB"

[[spec]]
name = "step"
figure = "rf.step_db"
at = {att = 1}
min = 11.5
max = 12.5
unit = "dB"

[[spec]]
name = "step_highest"
figure = "rf.step_db"
at = {att = 1}
max = 60
stretch = true
unit = "dB"

[[spec]]
name = "step_lowest"
figure = "rf.step_db"
at = {att = 1}
min = 0
stretch = true
unit = "dB"

[[goal]]
figure = "step_range_db"
value = "spec.step_highest - spec.step_lowest"
max = 1

[[spec]]
name = "step_lp"
figure = "rf.step_db"
at = {att = 1, lp = 1}
min = 11.5
max = 12.5
unit = "dB"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "step_spread"
figure = "rf.step_db"
at = {att = 1}
samples = 20
statistic = "sigma"
max = 0.15
unit = "dB"
corners = ["tt"]
reason = "mismatch of the gate lines"

[[spec]]
name = "nf_att"
figure = "rf.nf_db"
at = {att = 1}
max = 10
unit = "dB"

[[spec]]
name = "gain_att_hot"
figure = "rf.gain_db"
at = {att = 1}
min = 5
unit = "dB"
samples = 3
corners = ["hot"]
reason = "worst corner"
