* second run, sg13g2_dfrbp_2 supply charge of CLK edges at tt, clock slew 100 ps, D and Q held at 0
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* clock 20-80 % in 100 ps, so 0-100 % in 166.67 ps, rising at 1.5 ns and falling at 3 ns
vreset RESET_B 0 pwl(0 0 0.1n 0 0.133333n 1.2)
vd D 0 0
vclk CLK 0 pwl(0 0 1.5n 0 1.666667n 1.2 3n 1.2 3.166667n 0)

x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2

.tran 5p 3.8n 0 20p

* supply charge over each edge and the 0.5 ns after it
.meas tran charge_rise integ i(vdd) from=1.5n to=2.166667n
.meas tran charge_fall integ i(vdd) from=3n to=3.666667n
.end
