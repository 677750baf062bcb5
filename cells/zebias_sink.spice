* Zebias output sink
.subckt zebias_sink out ng ncas vss

* MS, long for a low temperature coefficient, W/L 3.7 for 10 uA below its cross-point
xms ns ng vss vss sky130_fd_pr__nfet_01v8 w=22 l=6 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* MSC cascode
xmsc out ncas ns vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates
cw_ns ns 0 3f
cw_out out 0 10f
.ends zebias_sink
