* Zebias gate filter
* Typed out by cells/make_filter.py (--segments 29 --tap 1 --length 27); edit the script, not this file.
.subckt zebias_filter S nb ng vss

* string S to nb, 29 equal segments, tap 1 up from nb (f = 1/29), which balances the ss_cold and ff_hot tilts
xrs1 nb nt vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs2 nt n2 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs19 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs20 n19 n20 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs21 n20 n21 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs22 n21 n22 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs23 n22 n23 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs24 n23 n24 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs25 n24 n25 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs26 n25 n26 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs27 n26 n27 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs28 n27 n28 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrs29 n28 S vss sky130_fd_pr__res_high_po w=0.35 l=27

* RF, about 0.65 Mohm, half the planned value, because the sinks' gates add about 2 pF to CF
xrf1 nt nf1 vss sky130_fd_pr__res_high_po w=0.35 l=350
xrf2 nf1 ng vss sky130_fd_pr__res_high_po w=0.35 l=350

* CF, about 1.5 pF, tau about 2.4 us with the gates, traded between start-up and noise
xcf ng vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* wire estimates
cw_nt nt 0 5f
cw_nf1 nf1 0 2f
cw_ng ng 0 10f
cw_n2 n2 0 1f
cw_n3 n3 0 1f
cw_n4 n4 0 1f
cw_n5 n5 0 1f
cw_n6 n6 0 1f
cw_n7 n7 0 1f
cw_n8 n8 0 1f
cw_n9 n9 0 1f
cw_n10 n10 0 1f
cw_n11 n11 0 1f
cw_n12 n12 0 1f
cw_n13 n13 0 1f
cw_n14 n14 0 1f
cw_n15 n15 0 1f
cw_n16 n16 0 1f
cw_n17 n17 0 1f
cw_n18 n18 0 1f
cw_n19 n19 0 1f
cw_n20 n20 0 1f
cw_n21 n21 0 1f
cw_n22 n22 0 1f
cw_n23 n23 0 1f
cw_n24 n24 0 1f
cw_n25 n25 0 1f
cw_n26 n26 0 1f
cw_n27 n27 0 1f
cw_n28 n28 0 1f
.ends zebias_filter
