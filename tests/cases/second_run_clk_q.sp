* second run, sg13g2_dfrbp_2 clock to Q at tt, clock slew 100 ps, 50 fF on Q and on Q_N
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* clock 20-80 % in 100 ps, so 0-100 % in 166.67 ps, rising at 1 ns and 6 ns
vreset RESET_B 0 pwl(0 0 0.2n 0 0.25n 1.2)
vd D 0 pwl(0 1.2 4n 1.2 4.05n 0)
vclk CLK 0 pulse(0 1.2 1n 166.667p 166.667p 2.5n 5n)

x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 50f
cqn Q_N 0 50f

.tran 5p 9n 0 20p

.meas tran clk_first when v(clk)=0.6 rise=1
.meas tran clk_second when v(clk)=0.6 rise=2
.meas tran q_rise_02 when v(q)=0.024 rise=1
.meas tran q_rise_20 when v(q)=0.24 rise=1
.meas tran q_rise_50 when v(q)=0.6 rise=1
.meas tran q_rise_80 when v(q)=0.96 rise=1
.meas tran q_rise_98 when v(q)=1.176 rise=1
.meas tran q_fall_02 when v(q)=1.176 fall=1
.meas tran q_fall_20 when v(q)=0.96 fall=1
.meas tran q_fall_50 when v(q)=0.6 fall=1
.meas tran q_fall_80 when v(q)=0.24 fall=1
.meas tran q_fall_98 when v(q)=0.024 fall=1
.end
