# mirrors' pMOS array with a fixed unit: seven groups of one unit, 12 um / 5 um.
name = "mirp"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "mirp"
device = "sg13_lv_pmos"
ratio = "1 : 1 : 1 : 1 : 1 : 1 : 1"
ports = ["PIN", "PI01", "PI03", "PID", "PIG", "PIB", "PNREF"]
unit = { w = 12.0, l = 5.0 }
