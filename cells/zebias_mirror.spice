* Zebias PMOS mirror
.subckt zebias_mirror vdd nd nin S ncas

* Each device is eight fingers of W 18.75 L 3 as drawn, in two rows of ABCD DCBA drain pairs. Every
* diffusion column is 0.57 um wide and shared by two fingers, so each finger takes half of one on either
* side. The first finger keeps the device's name, which the dc bench probes.

* MP0 diode, W/L 50 in all for the least VSG at ss, -40 C, and L 3 for matching, since the spread of
* MP1 against MP3 is the second term of the temperature row over mismatch
xmp0 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0b nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0c nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0d nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0e nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0f nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0g nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp0h nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32

* MP1 copy into nin, equal to MP0, because the core takes equal currents into nin, S and ncas
xmp1 nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1b nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1c nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1d nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1e nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1f nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1g nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp1h nin nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32

* MP3 copy into S, equal to MP0
xmp3 S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3b S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3c S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3d S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3e S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3f S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3g S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp3h S nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32

* MP4 copy into ncas, equal to MP0
xmp4 ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4b ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4c ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4d ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4e ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4f ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4g ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
xmp4h ncas nd vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=3 nf=1 ad=5.34375 as=5.34375 pd=19.32 ps=19.32
.ends zebias_mirror
