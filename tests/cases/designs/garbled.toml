# A small block for the netlister's tests: an nMOS mirror into a capacitor.
name = "garbled"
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

[[device
[[device
name = 