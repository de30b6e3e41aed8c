* 1 MS/s clock, 250 ns high (track) and 750 ns low (hold), rising at 100 ns,
* with the time points of both edges
vclk clks 0 pulse(0 {vdd} 100n 2n 2n 248n 1u)
.include edges.spice
xclk_rise_points edge_points delay=100n period=1u
xclk_fall_points edge_points delay=350n period=1u
