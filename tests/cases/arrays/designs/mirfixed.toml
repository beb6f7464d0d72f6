# mirrors with fixed units: the pMOS and the nMOS array side by side.
name = "mirfixed"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]]
name = "mirp"
device = "sg13_lv_pmos"
ratio = "1 : 1 : 1 : 1 : 1 : 1 : 1"
ports = ["PIN", "PI01", "PI03", "PID", "PIG", "PIB", "PNREF"]
unit = { w = 12.0, l = 5.0 }

[[array]]
name = "mirn"
device = "sg13_lv_nmos"
ratio = "1 : 1 : 1 : 2 : 4"
ports = ["NIN", "NF3A", "NF3B", "NC2", "NC4"]
unit = { w = 20.0, l = 7.0 }
