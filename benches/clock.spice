* 250 kS/s clock, both edges every 2 us from 100 ns, with their time points
vclk clks 0 pulse(0 {vdd} 100n 2n 2n 1.998u 4u)
.include edges.spice
xclk_points edge_points delay=100n period=2u
