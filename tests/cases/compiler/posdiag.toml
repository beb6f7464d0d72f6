# stable (trace -1.5, det 1), with a source on x1 (a11 > 0)
name = "posdiag"
kit = "ihp-sg13g2"

[filter]
a = [[0.5, -2.0], [1.0, -2.0]]
b = [1.0, 0.0]
c = [0.0, 1.0]
d = 0.0
caps = [1.0, 1.0]
