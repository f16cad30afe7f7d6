* sg13g2_dfrbp_2 clk to q rising into coupled and lumped loads, tt
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

.param supply=1.2
* neighbour ramps start when the quiet victim (x20) leaves 2 % of the swing
.param start=2.328n

vdd VDD 0 {supply}
vss VSS 0 0

* reset, then one rising clock with d high (slew 0.1 ns)
vreset RESET_B 0 pwl(0 0 0.5n 0 0.6667n {supply})
vd D 0 {supply}
vclk CLK 0 pwl(0 0 2n 0 2.1667n {supply})

* neighbour edges of 20 ps slew
vfall FALL 0 pwl(0 {supply} {start} {supply} {start+33.33p} 0)
vrise RISE 0 pwl(0 0 {start} 0 {start+33.33p} {supply})

* coupled victims
xopposite QOPP QNOPP CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cgopposite QOPP 0 10f
ccopposite QOPP FALL 10f

xmirror QMIR QNMIR CLK D RESET_B VDD VSS sg13g2_dfrbp_2
bmirror MIRROR 0 v={supply}-v(QMIR)
cgmirror QMIR 0 10f
ccmirror QMIR MIRROR 10f

xsame QSAME QNSAME CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cgsame QSAME 0 10f
ccsame QSAME RISE 10f

* lumped loads
x0 Q0 QN0 CLK D RESET_B VDD VSS sg13g2_dfrbp_2
x10 Q10 QN10 CLK D RESET_B VDD VSS sg13g2_dfrbp_2
c10 Q10 0 10f
x20 Q20 QN20 CLK D RESET_B VDD VSS sg13g2_dfrbp_2
c20 Q20 0 20f
x30 Q30 QN30 CLK D RESET_B VDD VSS sg13g2_dfrbp_2
c30 Q30 0 30f
x40 Q40 QN40 CLK D RESET_B VDD VSS sg13g2_dfrbp_2
c40 Q40 0 40f
x50 Q50 QN50 CLK D RESET_B VDD VSS sg13g2_dfrbp_2
c50 Q50 0 50f

.tran 1p 3n

.meas tran move20 when v(Q20)=0.024 rise=1
.meas tran opposite trig v(CLK) val=0.6 rise=1 targ v(QOPP) val=0.6 rise=1
.meas tran mirror trig v(CLK) val=0.6 rise=1 targ v(QMIR) val=0.6 rise=1
.meas tran same trig v(CLK) val=0.6 rise=1 targ v(QSAME) val=0.6 rise=1
.meas tran lumped0 trig v(CLK) val=0.6 rise=1 targ v(Q0) val=0.6 rise=1
.meas tran lumped10 trig v(CLK) val=0.6 rise=1 targ v(Q10) val=0.6 rise=1
.meas tran lumped20 trig v(CLK) val=0.6 rise=1 targ v(Q20) val=0.6 rise=1
.meas tran lumped30 trig v(CLK) val=0.6 rise=1 targ v(Q30) val=0.6 rise=1
.meas tran lumped40 trig v(CLK) val=0.6 rise=1 targ v(Q40) val=0.6 rise=1
.meas tran lumped50 trig v(CLK) val=0.6 rise=1 targ v(Q50) val=0.6 rise=1
.meas tran fallend when v(FALL)=0 fall=1
.meas tran oppositemin min v(QOPP) from=2n to=3n

.control
set num_threads=1
run
write miller_factor.raw v(CLK) v(QOPP) v(QMIR) v(QSAME) v(Q20) v(Q30) v(Q40) v(Q0) v(Q10) v(FALL) v(RISE)
.endc
.end
