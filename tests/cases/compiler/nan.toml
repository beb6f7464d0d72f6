# not a number in a
name = "nan"
kit = "ihp-sg13g2"

[filter]
a = [[nan]]
b = [1.0]
c = [1.0]
d = 0.0
caps = [1.0]
