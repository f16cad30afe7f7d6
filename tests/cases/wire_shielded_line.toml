# the example of doc/wire.rst: a Metal2 line beside a grounded shield at minimum spacing
[[line]]
name = "q"
layer = "Metal2"
x = 0.0
width = 0.2

[[line]]
name = "shield"
layer = "Metal2"
x = 0.41
width = 0.2
grounded = true
