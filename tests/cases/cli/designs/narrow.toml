# A small block for the netlister's tests: an nMOS mirror into a capacitor.
name = "narrow"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "IN", "OUT"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "MREF"
type = "nmos"
w = 2.0
l = 5.0
role = "mirror input, diode"
d = "IN"
g = "IN"
s = "VSS"

[[device]]
name = "MOUT"
type = "nmos"
w = 2.0
l = 5.0
d = "OUT"
g = "IN"
s = "VSS"

[[device]]
name = "MISO"
type = "nmos_iso"
w = 0.2
l = 5.0
d = "VDD"
g = "IN"
s = "OUT"

[[device]]
name = "C1"
type = "cap_cmim"
w = 10.0
l = 10.0
plus = "OUT"
minus = "VSS"
