# the example of doc/wire.rst: Metal1 under Metal2 at minimum width, crossing at the origin
[lower]
layer = "Metal1"

[upper]
layer = "Metal2"
