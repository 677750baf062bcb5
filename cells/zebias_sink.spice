* Zebias output sink
.subckt zebias_sink out ng ncas vss

* MS, long for a low temperature coefficient, W/L 7.8 for 10 uA below its cross-point
xms ns ng vss vss sky130_fd_pr__nfet_01v8 w=47 l=6 nf=1 ad=13.63 as=13.63 pd=94.58 ps=94.58

* MSC cascode, wide for a VGS near its threshold, which gives MS its drain voltage from a low ncas
xmsc out ncas ns vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* wire estimates
cw_ns ns 0 3f
cw_out out 0 10f
.ends zebias_sink
