.subckt edge_points delay=0 period=2u
vpoints points 0 0
rpoints points 0 1
.ends edge_points
