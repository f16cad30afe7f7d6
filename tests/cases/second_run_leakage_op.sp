* second run, leakage of sg13g2_dfrbp_2 and sg13g2_dlhq_1 at tt from an operating point
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

vss VSS 0 0

* sg13g2_dfrbp_2 in CLK&D&RESET_B&Q, master holding 1 and slave open
vdd_high VDD_HIGH 0 1.2
vclk_high CLK_HIGH 0 1.2
vd_high D_HIGH 0 1.2
vreset_high RESET_HIGH 0 1.2
xhigh Q_HIGH Q_N_HIGH CLK_HIGH D_HIGH RESET_HIGH VDD_HIGH VSS sg13g2_dfrbp_2
.nodeset v(xhigh.net6)=0 v(xhigh.net4)=1.2 v(xhigh.net5)=1.2 v(xhigh.net2)=0 v(xhigh.net1)=0

* sg13g2_dfrbp_2 in !CLK&!D&RESET_B&!Q, master open on D and slave holding 0
vdd_low VDD_LOW 0 1.2
vclk_low CLK_LOW 0 0
vd_low D_LOW 0 0
vreset_low RESET_LOW 0 1.2
xlow Q_LOW Q_N_LOW CLK_LOW D_LOW RESET_LOW VDD_LOW VSS sg13g2_dfrbp_2
.nodeset v(xlow.net6)=1.2 v(xlow.net4)=0 v(xlow.net5)=0 v(xlow.net2)=1.2 v(xlow.net1)=1.2

* sg13g2_dlhq_1 in !GATE&D&!Q, closed on 0 with D high
vdd_latch VDD_LATCH 0 1.2
vgate_latch GATE_LATCH 0 0
vd_latch D_LATCH 0 1.2
xlatch Q_LATCH D_LATCH GATE_LATCH VDD_LATCH VSS sg13g2_dlhq_1
.nodeset v(xlatch.qint)=0 v(xlatch.qint_b)=1.2

.op

* currents of the sources at 1.2 V, since those at 0 V deliver no power
* quit before batch mode runs the .op again and prints every device
.control
run
let current_high_vdd = i(vdd_high)
let current_high_clk = i(vclk_high)
let current_high_d = i(vd_high)
let current_high_reset = i(vreset_high)
let current_low_vdd = i(vdd_low)
let current_low_reset = i(vreset_low)
let current_latch_vdd = i(vdd_latch)
let current_latch_d = i(vd_latch)
let level_high = v(q_high)
let level_low = v(q_low)
let level_latch = v(q_latch)
print current_high_vdd current_high_clk current_high_d current_high_reset
print current_low_vdd current_low_reset current_latch_vdd current_latch_d
print level_high level_low level_latch
quit
.endc
.end
