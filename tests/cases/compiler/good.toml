# lowpass1's state space, compiled without sizes
name = "good"
kit = "ihp-sg13g2"

[filter]
a = [[-1.0]]
b = [1.0]
c = [1.0]
d = 0.0
caps = [1.0]
