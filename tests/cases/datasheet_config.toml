include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

# a budget of the design
[[spec]]
name = "ratio_centre"
figure = "pulse.gain_ratio"
min = 19.8
max = 20.2
about = "gain ratio within 1% of 20"
at = {cdet = ["10p", "30p"]}
