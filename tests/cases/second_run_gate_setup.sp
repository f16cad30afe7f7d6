* second run, sg13g2_lgcp_1 enable setup at tt: GATE rises {separation_ps} ps before CLK
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* both edges 20-80 % in 18.6 ps, so 0-100 % in 31 ps; CLK crosses 50 % at 2 ns
* {history}
vclk CLK 0 pwl({clock} 1.9845n 0 2.0155n 1.2)
vgate GATE 0 pwl(0 0 {gate_start}n 0 {gate_end}n 1.2)

x1 GCLK CLK GATE VDD VSS sg13g2_lgcp_1
cg GCLK 0 1f

.tran 1p 4n 0 20p

.meas tran clk_rise when v(clk)=0.6 rise=1 from=1.5n
.meas tran gclk_rise when v(gclk)=0.6 rise=1 from=1.5n
.meas tran gclk_high when v(gclk)=1.08 rise=1 from=1.5n
.meas tran gclk_end find v(gclk) at=4n
.meas tran gclk_least min v(gclk) from=3n to=4n
.end
