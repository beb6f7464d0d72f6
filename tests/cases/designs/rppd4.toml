# An rppd of four straight 20 um segments at 0.5 um between two ports, its bulk on VSS.
name = "rppd4"
kit = "ihp-sg13g2"
ports = ["VDD", "VSS", "A"]
supply = "VDD"
ground = "VSS"

[[device]]
name = "R1"
type = "rppd"
segments = 4
w = 0.5
l = 20.0
role = "four segments, 160 squares"
plus = "VDD"
minus = "A"
