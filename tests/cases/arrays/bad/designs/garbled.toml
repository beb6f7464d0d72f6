name = "garbled"
kit = "ihp-sg13g2"
supply = "VDD"
ground = "VSS"

[[array]
name = "m"
