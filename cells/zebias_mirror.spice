* Zebias PMOS mirror
.subckt zebias_mirror vdd nd nin S ncas

* diode and copies, W/L 50 for the least VSG at ss, -40 C; L 3 for matching, since the spread of
* MP1 against MP3 is the second term of the temperature row over mismatch
xmp0 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=3 nf=10 ad=43.5 as=43.5 pd=315 ps=315
xmp1 nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=3 nf=10 ad=43.5 as=43.5 pd=315 ps=315
xmp3 S nd vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=3 nf=10 ad=43.5 as=43.5 pd=315 ps=315
xmp4 ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=3 nf=10 ad=43.5 as=43.5 pd=315 ps=315

* wire estimates
cw_nd nd 0 20f
cw_nin nin 0 10f
cw_s S 0 10f
cw_ncas ncas 0 10f
.ends zebias_mirror
