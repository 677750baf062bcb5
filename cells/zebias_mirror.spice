* Zebias PMOS mirror
.subckt zebias_mirror vdd nd nin S ncas

* diode and copies, long L for output resistance, W/L 20 keeps VSG near 1.19 V at ss, -40 C
xmp0 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 nf=10 ad=17.4 as=17.4 pd=126 ps=126
xmp1 nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 nf=10 ad=17.4 as=17.4 pd=126 ps=126
xmp3 S nd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 nf=10 ad=17.4 as=17.4 pd=126 ps=126
xmp4 ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 nf=10 ad=17.4 as=17.4 pd=126 ps=126

* wire estimates
cw_nd nd 0 20f
cw_nin nin 0 10f
cw_s S 0 10f
cw_ncas ncas 0 10f
.ends zebias_mirror
