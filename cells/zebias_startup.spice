* Zebias start-up
.subckt zebias_startup vdd nin nd byp pd vss

* weak pull-up, a few hundred nA, off in power-down; w=0.42 l=20 fails the BSIM4 check at ss (pclm < 0)
xmpu nk pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
* collapse detector: in a supply dip the mirror loses its headroom and nd falls to within about 0.2 V
* of vss while nin stays near its running level, so nin stands above nd by an nfet threshold (0.4 V to
* 0.95 V in the dip; at most 0.31 V while running, at ss_reslow_cold, where nd's height also adds body
* effect). xmdn then pulls sx down against a weak pull-up, and the inverter resets ct beside the kick,
* so byp is asserted again and the count restarts from the end of the dip. The loop current itself does
* not sag in a dip (the mirror diode keeps its Vsg), so nd's level against nin is what shows it.
* Running, sx sits at vdd, and neither the pull-up nor the inverter carries current.
* Pull-up gated by nin, so it weakens in the dip as vdd falls and nin rises, and low-threshold, so it
* still holds sx at vdd at -40 C: 79 nA at ss_cold while running, under 1 nA at 1.2 V with nin at 0.6 V
* (a standard pfet carries 0.33 nA running at ss_cold, where it released byp 9.3 us after a collapse).
* Nothing of the detector may load nd towards vss, because the mirror turns that into supply ripple on
* the outputs (a gate of W 0.5 L 20 on nd and an xmdn of W 8 raised the ripple at 1 MHz at ss_cold by
* 2.5 %); the gate on nin, whose channel sits at vdd, lowers it instead (0.911 against 0.981 %/V without
* the detector, schematic start-up).
xmdp sx nin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 2 L 0.5: 26 nA at 0.5 V and -40 C (sf); 1.8 pA at the running 0.31 V with nd's body effect
* (ss_reslow_cold)
xmdn sx nin nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter and reset of the same small size as the timer's reset
xmdin sxb sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdip sxb sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdr ct sxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pd pin, with the trim pins' keeper and ramp capacitor
xkeep pd pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap vss pd vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpin pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpip pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down: nd to vdd parks the mirror, and the kick and the timer are held reset. The detector
* needs no clamp, because nin falls to vss and its pull-up then holds sx at vdd. L 0.5 keeps the
* nd pull-up's leakage under a nanoamp while running at 85 C.
xmpp nd pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkc nk pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp ct pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends zebias_startup
