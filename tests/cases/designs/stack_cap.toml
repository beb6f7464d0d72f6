# A capacitor given segments.
name = "stack_cap"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "IN", "OUT"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "MN"
type = "nmos"
segments = 2
w = 2.0
l = 1.0
d = "OUT"
g = "IN"
s = "VSS"

[[device]]
name = "MP"
type = "pmos"
w = 2.0
l = 1.0
d = "OUT"
g = "IN"
s = "VDD"

[[device]]
name = "C1"
type = "cap_cmim"
segments = 2
w = 10.0
l = 10.0
plus = "OUT"
minus = "VSS"
