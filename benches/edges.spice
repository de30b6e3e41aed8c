* time points through clock and enable edges

* after a long step the first step through an edge can span the whole edge,
* and the PSP gate current of a diverged Newton iterate turns NaN, from which
* ngspice never recovers; every pwl corner is a breakpoint, so an isolated
* source with points every 0.2 ns for 4 ns and every 0.5 ns to 12 ns after each
* edge holds the step short there and through clkgen's transitions that follow
* two points in the nanosecond before the edge keep a long step from landing on
* its start
* an edge starts at delay and repeats every period
.subckt edge_points delay=0 period=2u
vpoints points 0 pwl(0n 0 0.5n 0 1n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0 2n 0 2.2n 0 2.4n 0
+ 2.6n 0 2.8n 0 3n 0 3.2n 0 3.4n 0 3.6n 0 3.8n 0 4n 0 4.2n 0 4.4n 0
+ 4.6n 0 4.8n 0 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0
+ 9n 0 9.5n 0 10n 0 10.5n 0 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 {period} 0 r=0 td={delay - 1n})
rpoints points 0 1
.ends edge_points
