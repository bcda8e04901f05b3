# Limits for tests/yield.test: the three mismatch rows with limits other than
# the specification's, so that a test sees them read from the file
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "gain_mismatch"
figure = "rf.gain_db"
min = 17
unit = "dB"
samples = 5

[[spec]]
name = "nf_mismatch"
figure = "rf.nf_db"
max = 3.6
unit = "dB"
samples = 5

[[spec]]
name = "s11_mismatch"
figure = "rf.s11_db"
max = -21.5
unit = "dB"
samples = 5
