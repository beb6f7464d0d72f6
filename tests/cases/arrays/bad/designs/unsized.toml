name = "unsized"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "m"
device = "sg13_lv_nmos"
ratio = "1 : 1 : 2"
ports = ["IN", "A", "B"]
unit = "sized"
