* second run, sg13g2_sdfrbp_1 at tt: what each clock edge captures with SCE low and high
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* clock edges at 1, 3, 5 and 7 ns; SCD is always the opposite of D
* D is 1, 0, 1, 0 at the four edges, SCE is low for the first two and high for the last two
vreset RESET_B 0 pwl(0 0 0.2n 0 0.25n 1.2)
vclk CLK 0 pulse(0 1.2 1n 30p 30p 1n 2n)
vd D 0 pwl(0 1.2 2n 1.2 2.03n 0 4n 0 4.03n 1.2 6n 1.2 6.03n 0)
vscd SCD 0 pwl(0 0 2n 0 2.03n 1.2 4n 1.2 4.03n 0 6n 0 6.03n 1.2)
vsce SCE 0 pwl(0 0 4n 0 4.03n 1.2)

x1 Q Q_N CLK D RESET_B SCD SCE VDD VSS sg13g2_sdfrbp_1
cq Q 0 5f

.tran 5p 8.5n 0 20p

.meas tran q_first find v(q) at=1.8n
.meas tran q_second find v(q) at=3.8n
.meas tran q_third find v(q) at=5.8n
.meas tran q_fourth find v(q) at=7.8n
.meas tran qn_fourth find v(q_n) at=7.8n
.end
