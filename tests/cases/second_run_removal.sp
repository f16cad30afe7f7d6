* second run, sg13g2_dfrbpq_1 removal of RESET_B to CLK rising at tt: RESET_B rises {separation_ps} ps after CLK
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* held in reset from the operating point on with D high, then one CLK edge and the release
* each ramp runs 0-100 %, so it lasts its 20-80 % slew over 0.6
vd D 0 1.2
vclk CLK 0 pwl(0 0 {clock_start}n 0 {clock_end}n 1.2)
vreset RESET_B 0 pwl(0 0 {reset_start}n 0 {reset_end}n 1.2)

x1 Q CLK D RESET_B VDD VSS sg13g2_dfrbpq_1
cq Q 0 1f

* the run goes on 10 ps past the measured end, so the last time point cannot
* fall short of it by rounding
.tran 1p {finish}n 0 20p

.meas tran clk_rise when v(clk)=0.6 rise=1
.meas tran reset_rise when v(reset_b)=0.6 rise=1
.meas tran q_most max v(q) from=0 to={stop}n
.meas tran q_least min v(q) from=0 to={stop}n
.meas tran q_end find v(q) at={stop}n
.end
