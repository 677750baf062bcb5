* Zebias PMOS mirror
.subckt zebias_mirror vdd nd nin S ncas

* diode and copies, W/L 50 for the least VSG at ss, -40 C; L 1.5 keeps the gate area on nd small
xmp0 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1.5 nf=10 ad=21.75 as=21.75 pd=157.5 ps=157.5
xmp1 nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1.5 nf=10 ad=21.75 as=21.75 pd=157.5 ps=157.5
xmp3 S nd vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1.5 nf=10 ad=21.75 as=21.75 pd=157.5 ps=157.5
xmp4 ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1.5 nf=10 ad=21.75 as=21.75 pd=157.5 ps=157.5

* wire estimates
cw_nd nd 0 20f
cw_nin nin 0 10f
cw_s S 0 10f
cw_ncas ncas 0 10f
.ends zebias_mirror
