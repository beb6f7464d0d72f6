# mirrors' nMOS array with a fixed unit: 1 : 1 : 1 : 2 : 4, 20 um / 7 um.
name = "mirn"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "mirn"
device = "sg13_lv_nmos"
ratio = "1 : 1 : 1 : 2 : 4"
ports = ["NIN", "NF3A", "NF3B", "NC2", "NC4"]
unit = { w = 20.0, l = 7.0 }
