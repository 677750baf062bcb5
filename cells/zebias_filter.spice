* Zebias gate filter
.subckt zebias_filter S nb ng vss

* string S to nb, 16 equal segments, tap two up from nb (f = 0.125)
xrs1 nb n1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs2 n1 nt vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs3 nt n3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrs16 n15 S vss sky130_fd_pr__res_high_po w=0.35 l=50

* RF, about 1.3 Mohm
xrf1 nt nf1 vss sky130_fd_pr__res_high_po w=0.35 l=350
xrf2 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=350
xrf3 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=350
xrf4 nf3 ng vss sky130_fd_pr__res_high_po w=0.35 l=350

* CF, about 1.5 pF
xcf ng vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* wire estimates
cw_nt nt 0 5f
cw_ng ng 0 10f
.ends zebias_filter
