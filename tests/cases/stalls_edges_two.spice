.subckt edge_points delay=0 period=2u
vpoints points 0 pwl(0 0 0.2n 0
+ {period} 0 r=0 td={delay})
vextra extra 0 pwl(0 0 1n 0 {period} 0 r=0 td={delay})
rpoints points 0 1
rextra extra 0 1
.ends edge_points
