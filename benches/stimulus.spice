* supply, clock and enable of the 250 kS/s benches

* vdd, and with it the comparator supply and bias, ramps from zero, so the
* all-zero start of the uic run is a consistent initial state
vdd vdd 0 pwl(0 0 10n {vdd})
vclk clks 0 pulse(0 {vdd} 100n 2n 2n 1.998u 4u)
ven ens 0 pwl(0 0 20n 0 22n {vdd})

* both clk edges repeat every 2 us from 100 ns, en rises at 20 ns
.include edges.spice
xclk_points edge_points delay=100n period=2u
xen_points edge_points delay=20n period=1
