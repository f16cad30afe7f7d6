* second run, sg13g2_dfrbp_2 CLK pin charge at tt, clock slew 100 ps, D and Q held at 0
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

vreset RESET_B 0 pwl(0 0 0.2n 0 0.25n 1.2)
vd D 0 0
vclk CLK 0 pulse(0 1.2 1n 166.667p 166.667p 1.5n 10n)

x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2

.tran 5p 4n 0 20p

* charge over each edge and the 0.5 ns after it
.meas tran charge_rise integ i(vclk) from=1n to=1.66667n
.meas tran charge_fall integ i(vclk) from=2.66667n to=3.33333n
.end
