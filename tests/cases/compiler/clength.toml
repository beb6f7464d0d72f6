# c reads two states of one
name = "clength"
kit = "ihp-sg13g2"

[filter]
a = [[-1.0]]
b = [1.0]
c = [1.0, 1.0]
d = 0.0
caps = [1.0]
