* sg13g2_sdfrbp_1 at 100 MHz at tt with D and SCD low, so Q stays low while SCE moves, 10 fF on Q and Q_N, 100 ps edges
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* every edge is a straight ramp of 166.667 ps, which is 100 ps from 20 to 80 %
vreset RESET_B 0 pwl(0 0 0.1n 0 0.266667n 1.2)
vclk CLK 0 pulse(0 1.2 2n 0.166667n 0.166667n 4.833333n 10n)

* SCE moves once a cycle while D and SCD are both low, so the mux passes 0
* either way and Q stays low. In each 40 ns SCE rises and falls once with CLK
* low and once with CLK high, because OpenSTA weights the SCE tables for !CLK
* and CLK by the clock's 50 % duty.
vsce SCE 0 pwl(0 0
+ 9.5n 0 9.666667n 1.2 19.5n 1.2 19.666667n 0 24.5n 0 24.666667n 1.2 34.5n 1.2 34.666667n 0
+ 49.5n 0 49.666667n 1.2 59.5n 1.2 59.666667n 0 64.5n 0 64.666667n 1.2 74.5n 1.2 74.666667n 0
+ 89.5n 0 89.666667n 1.2 99.5n 1.2 99.666667n 0)

vd D 0 0
vscd SCD 0 0

x1 Q Q_N CLK D RESET_B SCD SCE VDD VSS sg13g2_sdfrbp_1
cq Q 0 10f
cqn Q_N 0 10f

.tran 5p 101n 0 20p

* supply charge over eight whole cycles, from 1 ns before a rising clock
.meas tran charge integ i(vdd) from=21n to=101n

* outputs 3 ns after each rising clock
.meas tran q_25 find v(Q) at=25n
.meas tran q_35 find v(Q) at=35n
.meas tran q_45 find v(Q) at=45n
.meas tran q_55 find v(Q) at=55n
.meas tran q_65 find v(Q) at=65n
.meas tran q_75 find v(Q) at=75n
.meas tran q_85 find v(Q) at=85n
.meas tran q_95 find v(Q) at=95n
.meas tran qn_25 find v(Q_N) at=25n
.meas tran qn_35 find v(Q_N) at=35n
.meas tran qn_45 find v(Q_N) at=45n
.meas tran qn_55 find v(Q_N) at=55n
.meas tran qn_65 find v(Q_N) at=65n
.meas tran qn_75 find v(Q_N) at=75n
.meas tran qn_85 find v(Q_N) at=85n
.meas tran qn_95 find v(Q_N) at=95n
.end
