* Zebias Nagata core
.subckt zebias_core nin nb nd S ncas vss

* M1, short for a small mobility exponent, wide for a small Vx and so a small resistor-corner tilt
xm1 nb nin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R1 sets the peak at gm1 R1 = 2 with Iin near 6 uA
xr1 nin nb vss sky130_fd_pr__res_high_po w=1.41 l=71

* M2, two units of M1 for K2/K1 = 4/(1 + m) with m = 1
xm2a nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MC2 cascode of M2, narrow so that its higher VGS moves headroom from M2 to MC2.
* It stays: its stack keeps 135 mV at ss_cold (dc bench), above the 50 mV below which the plan drops it.
xmc2 nd ncas nc vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MD threshold diode, wide for a low VGS, because the MP3 stack is the tightest at ss and res low
xmd S S nb vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* MB cascode bias diode, long and narrow so that VDS(MS) keeps 0.17 V over Vdsat at -40 C
xmb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
cw_nin nin 0 5f
cw_nb nb 0 10f
cw_nc nc 0 2f
cw_nd nd 0 5f
cw_s S 0 5f
cw_ncas ncas 0 5f
.ends zebias_core
