* sg13g2_dfrbp_2 supply energy of clock edges with and without an output change, tt
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

.param supply=1.2

vdd VDD 0 {supply}
vss VSS 0 0

* reset, clock with d = q = 0 at 2 ns, capture of 1 at 7 ns, clock with d = q = 1 at 11 ns
vreset RESET_B 0 pwl(0 0 0.5n 0 0.6667n {supply})
vd D 0 pwl(0 0 5n 0 5.1667n {supply})
vclk CLK 0 pwl(0 0 2n 0 2.1667n {supply} 4n {supply} 4.1667n 0
+ 7n 0 7.1667n {supply} 9n {supply} 9.1667n 0
+ 11n 0 11.1667n {supply} 13n {supply})

x1 Q QN CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 10f
cqn QN 0 10f

.tran 1p 13n

* supply charge per window
.meas tran clockzero integ i(vdd) from=2n to=3.5n
.meas tran capture integ i(vdd) from=7n to=8.5n
.meas tran clockone integ i(vdd) from=11n to=12.5n

* leakage with clk high and q = 1, the state after the capture
.meas tran leakage avg i(vdd) from=12.5n to=13n

.meas tran qrise trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 rise=1
.meas tran qnfall trig v(CLK) val=0.6 rise=2 targ v(QN) val=0.6 fall=1
.meas tran qmax max v(Q) from=0.7n to=6.9n
.meas tran qnmin min v(QN) from=8.5n to=13n

.control
set num_threads=1
run
write internal_energy.raw v(CLK) v(D) v(Q) v(QN) i(vdd)
.endc
.end
