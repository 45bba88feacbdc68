[[corner]]
name = "typical"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 4
unit = "mW"
about = "idle supply power, taken from a transient"
corners = ["typical"]
reason = "the specification holds power at the typical corner"
