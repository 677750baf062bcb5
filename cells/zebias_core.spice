* Zebias Nagata core
.subckt zebias_core nin nb nd S ncas vss

* M1, four units of W 4 L 3: the low overdrive of four units halves the resistor-corner tilt of one,
* and the area of L 3 halves the spread of M1 against M2, which sets the temperature row over mismatch
xm1a nb nin vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b nb nin vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c nb nin vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d nb nin vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R1 sets the peak at gm1 R1 = 2 with Iin near 6.6 uA. Four equal segments as drawn, each with its own
* heads, which have no temperature coefficient.
xr1a nin nr1 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1b nr1 nr2 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1c nr2 nr3 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr1d nr3 nb vss sky130_fd_pr__res_high_po w=1.41 l=12.5

* M2, eight units, twice M1, for K2/K1 = 4/(1 + m) with m = 1
xm2a nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2f nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2g nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2h nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MC2 cascode of M2, W 4 for a low Vdsat, which leaves 50 mV on both M2 and MC2 at every crossing
xmc2 nd ncas nc vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MD threshold diode, four fingers of 30/3: L 3 has a lower threshold than L 1.5, and the low VGS
* keeps the MP3 stack saturated at fs, -40 C, 1.62 V with res low
xmda S S nb vss sky130_fd_pr__nfet_01v8 w=30 l=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmdb S S nb vss sky130_fd_pr__nfet_01v8 w=30 l=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmdc S S nb vss sky130_fd_pr__nfet_01v8 w=30 l=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmdd S S nb vss sky130_fd_pr__nfet_01v8 w=30 l=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* MB cascode bias diode, W/L 1/3 of a square: ncas then sits between the needs of MC2 and M2 at
* every crossing, and VDS(MS) keeps 100 mV over Vdsat at -40 C
xmb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends zebias_core
