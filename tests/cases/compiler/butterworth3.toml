# third order, not built by name
name = "butterworth3"
kit = "ihp-sg13g2"

[filter]
butterworth = 3
caps = [1.0, 1.0, 1.0]
