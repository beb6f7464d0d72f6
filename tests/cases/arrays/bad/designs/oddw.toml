name = "oddw"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "m"
device = "sg13_lv_nmos"
ratio = "1 : 1 : 2"
ports = ["IN", "A", "B"]
unit = { w = 8.005, l = 4.0 }
