* second run, receiver capacitance at tt: D of sg13g2_dfrbp_2 and A of sg13g2_inv_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* 20-80 % in 100 ps, so 0-100 % in 166.7 ps; up at 1.5 ns and down at 3 ns
vnet net 0 pwl(0 0 1.5n 0 1.66667n 1.2 3n 1.2 3.16667n 0 3.66667n 0)

* the flop out of reset with its clock low, the inverter driving 4 fF
xflop q qn VSS net VDD VDD VSS sg13g2_dfrbp_2
cq q 0 1f
cqn qn 0 1f
xinv y net VDD VSS sg13g2_inv_1
cy y 0 4f

.tran 1p 3.66667n 0 20p

* charge into the source over each edge and the 0.5 ns after it
.meas tran qrise integ i(vnet) from=1.5n to=2.16667n
.meas tran qfall integ i(vnet) from=3n to=3.66667n
.end
