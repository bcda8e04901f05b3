# A project configuration with mismatch rows at one corner: one at the default
# setting, one in low power
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "rf"
command = "tclsh bench/rf.tcl"
cell = "lna_top"

[[spec]]
name = "nf_hot"
figure = "rf.nf_db"
max = 4.5
unit = "dB"
samples = 3
corners = ["hot"]
reason = "worst corner"

[[spec]]
name = "nf_hot_lp"
figure = "rf.nf_db"
at = {lp = 1}
max = 4.5
unit = "dB"
samples = 3
corners = ["hot"]
reason = "worst corner"
