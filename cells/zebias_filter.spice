* Zebias gate filter
* Typed out by cells/make_filter.py (--segments 30 --tap 1 --length 26.1 --width 0.35 --rf-segments 20 --rf-length 35); edit the script, not this file.
.subckt zebias_filter S nb ng byp pd vdd vss

* string S to nb, 30 equal segments, tap 1 up from nb (f = 1/30), which balances the resistor-corner tilts
xrs1 nb nt vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs2 nt n2 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs19 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs20 n19 n20 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs21 n20 n21 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs22 n21 n22 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs23 n22 n23 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs24 n23 n24 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs25 n24 n25 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs26 n25 n26 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs27 n26 n27 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs28 n27 n28 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs29 n28 n29 vss sky130_fd_pr__res_high_po w=0.35 l=26.1
xrs30 n29 S vss sky130_fd_pr__res_high_po w=0.35 l=26.1

* RF, about 0.7 Mohm in 20 equal segments as drawn, half the planned value, because the sinks' gates add about 2 pF to CF
xrf1 nt nf1 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf2 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf3 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf4 nf3 nf4 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf5 nf4 nf5 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf6 nf5 nf6 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf7 nf6 nf7 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf8 nf7 nf8 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf9 nf8 nf9 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf10 nf9 nf10 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf11 nf10 nf11 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf12 nf11 nf12 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf13 nf12 nf13 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf14 nf13 nf14 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf15 nf14 nf15 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf16 nf15 nf16 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf17 nf16 nf17 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf18 nf17 nf18 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf19 nf18 nf19 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrf20 nf19 ng vss sky130_fd_pr__res_high_po w=0.35 l=35

* CF, the filter's own 2 x 2 units of 13.5 um (about 1.5 pF); the rest of CF is the macro's MIM over the mirror, core and sinks
xcf1 ng vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcf2 ng vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcf3 ng vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcf4 ng vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

* fast path, on while byp is asserted: the follower pre-charges ng from vdd, and the bypass shorts RF.
* The follower's gate is three segments under S, so it is nearly off once ng reaches the tap: with the
* bypass closed its leftover current flows into the tap, whose Thevenin is about 30 kohm, and a gate on S
* left 1 to 4 mV on ng at the release. L 3 as MD, which sets S - nb, so the two track.
xmsw vdd byp nfd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf nfd n27 ng vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass across RF, W 10 because ng near 0.67 V leaves a 1.62 V gate about 0.15 V of overdrive at ss, -40 C
xmb nt byp ng vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down clamp, so both outputs are off. L 1 holds its leakage at 85 C to a few uV across RF.
xmgc ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zebias_filter
