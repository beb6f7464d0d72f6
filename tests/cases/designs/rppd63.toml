# The rppd that lowpass2's budget counts: 63 straight 20 um segments at 0.5 um.
name = "rppd63"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "A"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "R1"
type = "rppd"
segments = 63
w = 0.5
l = 20.0
plus = "VDD"
minus = "A"
