# capacitors only
name = "nospace"
kit = "ihp-sg13g2"

[filter]
caps = [1.0]
