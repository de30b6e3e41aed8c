* supply, clock and enable of the 1 MS/s benches

* vdd, and with it the comparator supply and bias, ramps from zero, so the
* all-zero start of the uic run is a consistent initial state
vdd vdd 0 pwl(0 0 10n {vdd})
.include clock_1m.spice
ven ens 0 pwl(0 0 20n 0 22n {vdd})

* en rises at 20 ns
xen_points edge_points delay=20n period=1
