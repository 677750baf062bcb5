* Zebias output sink
.subckt zebias_sink out ng ncas vss

* MS at its cross-point, long and wide for flicker noise and matching
xms ns ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MSC cascode
xmsc out ncas ns vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates
cw_ns ns 0 3f
cw_out out 0 10f
.ends zebias_sink
