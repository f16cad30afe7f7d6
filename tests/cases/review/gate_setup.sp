* sg13g2_lgcp_1 gate rising to clk rising, gclk delay and pulse width, tt
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option reltol=1e-4 chgtol=1e-16
.temp 25

.param supply=1.2
.param separation=1n
.param gate50={4.0833n-separation}

vdd VDD 0 {supply}
vss VSS 0 0

* blocked pulse at 1 ns, measured pulse at 4 ns, slew 0.1 ns
vclk CLK 0 pwl(0 0 1n 0 1.1667n {supply} 2n {supply} 2.1667n 0 4n 0 4.1667n {supply} 5n {supply} 5.1667n 0)
vgate GATE 0 pwl(0 0 {gate50-83.33p} 0 {gate50+83.33p} {supply})

x1 GCLK CLK GATE VDD VSS sg13g2_lgcp_1
cload GCLK 0 10f

.control
set num_threads=1
echo "separation_ps delay_ps width_ps peak_v blocked_peak_v" > gate_setup.txt
foreach value 1000 500 200 150 120 118 116 114 112 110 108 106 104 102 100 98 96 94 92 90 88 86 84 82 80 78 76 74 72 71 70 69 68 67 66 65 64 63 62 61 60
  alterparam separation = {$value*1e-12}
  reset
  tran 1p 6.5n
  let delay = -1
  let width = -1
  meas tran delay trig v(CLK) val=0.6 rise=2 targ v(GCLK) val=0.6 rise=1
  meas tran width trig v(GCLK) val=0.6 rise=1 targ v(GCLK) val=0.6 fall=1
  meas tran peak max v(GCLK) from=3.9n to=6.5n
  meas tran blocked max v(GCLK) from=0.9n to=3.9n
  echo "$value $&delay $&width $&peak $&blocked" >> gate_setup.txt
end
.endc
.end
