* second run, sg13g2_lgcp_1 high pulse width of CLK at tt: CLK high for {width_ps} ps at 50 %
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* GATE high from the operating point on, so the open latch holds 1 while CLK is low
* each ramp of the pulse runs 0-100 % in its 20-80 % slew over 0.6, and the
* pulse turns at {top} V: a pulse shorter than its ramps turns where they meet
vgate GATE 0 1.2
vclk CLK 0 pwl(0 0 {rise_start}n 0 {rise_end}n {top} {fall_start}n {top} {fall_end}n 0)

x1 GCLK CLK GATE VDD VSS sg13g2_lgcp_1
cg GCLK 0 1f

* the run goes on 10 ps past the measured end, so the last time point cannot
* fall short of it by rounding
.tran 1p {finish}n 0 20p

.meas tran clk_rise when v(clk)=0.6 rise=1
.meas tran clk_fall when v(clk)=0.6 fall=1
.meas tran gclk_before find v(gclk) at={rise_start}n
.meas tran latch_before find v(x1.int_gate) at={rise_start}n
.meas tran gclk_most max v(gclk) from=0 to={stop}n
.meas tran gclk_end find v(gclk) at={stop}n
.meas tran latch_end find v(x1.int_gate) at={stop}n
.end
