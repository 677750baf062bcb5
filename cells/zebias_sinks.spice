* Zebias output sink pair
.subckt zebias_sinks out1 out2 ng ncas vss

* MS1 and MS2, each W 47 um L 6 um, long for a low temperature coefficient and W/L 7.8 for 10 uA
* below the cross-point. Four units of W 11.75 um keep well inside the W over 7 um and L 4 to 8 um
* bins. The units share drains in pairs, A B B A, and each takes half of the 0.57 um column on
* either side.
xms1a ns1 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms1b ns1 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms1c ns1 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms1d ns1 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms2a ns2 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms2b ns2 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms2c ns2 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xms2d ns2 ng vss vss sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32

* MSC1 and MSC2, each W 40 um L 1 um, wide for a VGS near threshold, which leaves MS its drain
* voltage from a low ncas. Four fingers of W 10 um in two-finger devices that share a drain column,
* with each source on a 0.54 um end column.
xmsc1a out1 ncas ns1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc1b out1 ncas ns1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc1c out1 ncas ns1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc1d out1 ncas ns1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc2a out2 ncas ns2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc2b out2 ncas ns2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc2c out2 ncas ns2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
xmsc2d out2 ncas ns2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08
.ends zebias_sinks
