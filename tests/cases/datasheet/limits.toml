kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vtt = 1.0}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"
params = {vtt = 1.05}

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 30
unit = "dB"
about = "differential gain, pins to outputs"

[[spec]]
name = "gdv"
figure = "ac.gdv_ps"
max = 25
unit = "ps"
about = "group delay variation, peak to peak"

[[spec]]
name = "eye"
figure = "eye.eye_pct"
min = 70
unit = "%"
about = "vertical eye as a share of the swing"

[[spec]]
name = "cmp_offset"
figure = "cmp.offset_mv"
max = 3
samples = 20
statistic = "sigma"
unit = "mV"
about = "comparator input offset, standard deviation"

[[spec]]
name = "offset_residual"
figure = "cal.offset_residual_mv"
max = 1
samples = 4
unit = "mV"
about = "magnitude of the input offset after the trim"

[[spec]]
name = "offset_untrimmed"
figure = "cal.offset_untrimmed_mv"
samples = 4
stretch = true
unit = "mV"
about = "input offset before the trim, reported"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one routed layout"
about = "worst setup slack of the routed logic"
