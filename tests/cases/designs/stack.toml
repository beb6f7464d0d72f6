# Stacks of three segments of each MOS kind, beside a single device.
name = "stack"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "IN", "OUT", "A"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "MS"
type = "nmos"
w = 2.0
l = 1.0
d = "IN"
g = "IN"
s = "VSS"

[[device]]
name = "MN"
type = "nmos"
segments = 3
w = 5.0
l = 1.0
role = "stacked sink"
d = "OUT"
g = "IN"
s = "VSS"

[[device]]
name = "MI"
type = "nmos_iso"
segments = 3
w = 5.0
l = 1.0
d = "VDD"
g = "IN"
s = "OUT"

[[device]]
name = "MP"
type = "pmos"
segments = 3
w = 5.0
l = 1.0
d = "OUT"
g = "A"
s = "VDD"
