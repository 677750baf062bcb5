* Zebias start-up
.subckt zebias_startup vdd nin nd byp vss

* weak pull-up, a few hundred nA; w=0.42 l=20 fails the BSIM4 check at ss (pclm < 0)
xmpu nk vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense on nin, which rises monotonically with the loop current
xmsn nk nin vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick on the mirror gate
xmk nd nk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release timer: a copy of the loop current charges ct from the last kick, and byp falls once ct passes
* the inverter's trip, about 4 us after the kick at ff_hot and 6.5 us at ss_cold. W 1.5 L 20 keeps the
* copy at 1/40 of a mirror finger at every corner (W 0.42 doubles its share at ss, -40 C). Once ct sits
* at vdd, neither the copy nor the inverter carries current.
xmtc ct nd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmtr ct nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer capacitor, MIM for a linear ramp (an nfet gate holds little charge under its threshold)
xctm ct vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* release inverter, long channels for a slow edge, which spreads the bypass's charge injection
xmin byp ct vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip byp ct vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends zebias_startup
