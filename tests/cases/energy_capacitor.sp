* supply energy of a 100 fF capacitor switched to the supply at 1 ns and to ground at 3.5 ns
.option reltol=1e-4 chgtol=1e-16

vdd VDD 0 1.2

* the ground switch is closed from the start, so the capacitor begins empty
vup UP 0 pwl(0 0 1e-9 0 1.02e-9 1 3e-9 1 3.02e-9 0 6e-9 0)
vdown DOWN 0 pwl(0 1 0.5e-9 1 0.52e-9 0 3.5e-9 0 3.52e-9 1 6e-9 1)

sup VDD OUT UP 0 relay
sdown OUT 0 DOWN 0 relay
cload OUT 0 1e-13

.model relay sw vt=0.5 vh=0.1 ron=1k roff=1e12
.end
