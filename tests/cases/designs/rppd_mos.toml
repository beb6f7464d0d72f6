# An rppd beside MOS devices: an nMOS diode over three rppd segments to VSS, fed by a
# pMOS from VDD.
name = "rppd_mos"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "G", "B"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "MP"
type = "pmos"
w = 2.0
l = 2.0
d = "B"
g = "G"
s = "VDD"

[[device]]
name = "MN"
type = "nmos"
w = 2.0
l = 2.0
d = "B"
g = "B"
s = "S"

[[device]]
name = "R1"
type = "rppd"
segments = 3
w = 0.5
l = 10.0
plus = "S"
minus = "VSS"
