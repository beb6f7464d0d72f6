# named and given at once
name = "both"
kit = "ihp-sg13g2"

[filter]
butterworth = 1
a = [[-1.0]]
b = [1.0]
c = [1.0]
d = 0.0
caps = [1.0]
