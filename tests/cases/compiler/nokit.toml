# made-up kit
name = "nokit"
kit = "nokit"

[filter]
a = [[-1.0]]
b = [1.0]
c = [1.0]
d = 0.0
caps = [1.0]
