# A pMOS array of stacked units: two 9 um segments of 3 um a finger.
name = "mirstack"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "mirs"
device = "sg13_lv_pmos"
ratio = "1 : 1 : 2"
ports = ["SIN", "SA", "SB"]
unit = { w = 6.0, l = 9.0, segments = 2 }
