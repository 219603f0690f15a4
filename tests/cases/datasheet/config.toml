include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["core", "driver"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "hold"
deck = "tb/hold.sp"

# a row of the design's own
[[spec]]
name = "step_ratio"
figure = "hold.step_ratio"
min = 0.98
max = 1.02
samples = 3
corners = ["slow"]
reason = "a # in a string is not a comment"
about = "trim step at 105 C over the trim step at -20 C"   # trailing comment
