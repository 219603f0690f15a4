kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 105

[[spec]]
name = "core_gain"
figure = "core.gain_db"
min = 25
unit = "dB"
about = "gain of the core alone"
