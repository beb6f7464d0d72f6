# pole in the right half plane
name = "rhp"
kit = "ihp-sg13g2"

[filter]
a = [[0.5]]
b = [1.0]
c = [1.0]
d = 0.0
caps = [1.0]
