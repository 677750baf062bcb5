* Zebias start-up
.subckt zebias_startup vdd nin nd vss

* weak pull-up, a few hundred nA; w=0.42 l=20 fails the BSIM4 check at ss (pclm < 0)
xmpu nk vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense on nin, which rises monotonically with the loop current
xmsn nk nin vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick on the mirror gate
xmk nd nk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zebias_startup
