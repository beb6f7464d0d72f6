# A small block for the capacitor array: an nMOS mirror into a cap_cmim of two units.
name = "cap_units"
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
name = "C1"
type = "cap_cmim"
units = 2
w = 20.0
l = 20.0
role = "load capacitor, two units"
plus = "OUT"
minus = "VDD"
