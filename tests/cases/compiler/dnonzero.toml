# direct path from input to output
name = "dnonzero"
kit = "ihp-sg13g2"

[filter]
a = [[-1.0]]
b = [1.0]
c = [1.0]
d = 0.5
caps = [1.0]
