* Zebias gate filter
.subckt zebias_filter S nb ng vss

* string S to nb, 28 equal segments, tap one up from nb (f = 1/28) to balance the ss_cold and ff_hot tilts
xrs1 nb nt vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs2 nt n2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs19 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs20 n19 n20 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs21 n20 n21 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs22 n21 n22 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs23 n22 n23 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs24 n23 n24 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs25 n24 n25 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs26 n25 n26 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs27 n26 n27 vss sky130_fd_pr__res_high_po w=0.35 l=28
xrs28 n27 S vss sky130_fd_pr__res_high_po w=0.35 l=28

* RF, about 0.65 Mohm, half the planned value, because the sinks' gates add about 2 pF to CF
xrf1 nt nf1 vss sky130_fd_pr__res_high_po w=0.35 l=350
xrf2 nf1 ng vss sky130_fd_pr__res_high_po w=0.35 l=350

* CF, about 1.5 pF, tau about 2.4 us with the gates, traded between start-up and noise
xcf ng vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* wire estimates
cw_nt nt 0 5f
cw_ng ng 0 10f
.ends zebias_filter
