name = "zero"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "m"
device = "sg13_lv_nmos"
ratio = "1 : 0 : 2"
ports = ["IN", "A", "B"]
unit = { w = 8.0, l = 4.0 }
