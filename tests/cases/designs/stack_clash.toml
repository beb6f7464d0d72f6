# A design net that has the name of a stack's inner net (in other case).
name = "stack_clash"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "IN", "OUT"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "MN"
type = "nmos"
segments = 3
w = 2.0
l = 1.0
d = "OUT"
g = "IN"
s = "mn_S2"

[[device]]
name = "MC"
type = "nmos"
w = 2.0
l = 1.0
d = "mn_S2"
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
