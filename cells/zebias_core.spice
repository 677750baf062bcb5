* Zebias Nagata core
.subckt zebias_core nin nb nd S ncas trim0 trim1 trim2 vdd vss

* M1, four units of W 4 L 3: the low overdrive of four units halves the resistor-corner tilt of one,
* and the area of L 3 halves the spread of M1 against M2, which sets the temperature row over mismatch
xm1a nb nsel vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b nb nsel vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c nb nsel vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d nb nsel vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R1 sets the peak at gm1 R1 = 2 with Iin near 6.6 uA. It runs from M1's gate to nb, so it is the string
* from the selected tap down to nb. Its four fixed segments at W 1.695 make 15/18 of the untrimmed R1;
* each keeps its own heads, which have no temperature coefficient.
xr1a tap0 nr1 vss sky130_fd_pr__res_high_po w=1.695 l=12.5
xr1b nr1 nr2 vss sky130_fd_pr__res_high_po w=1.695 l=12.5
xr1c nr2 nr3 vss sky130_fd_pr__res_high_po w=1.695 l=12.5
xr1d nr3 nb vss sky130_fd_pr__res_high_po w=1.695 l=12.5

* trim units, each 1/18 of the untrimmed R1, from tap0 up to nin, which is tap7. L 12.5 keeps the head
* share of the fixed segments, so R1's temperature slope does not move with the code. Iin flows through
* all seven at every code; those above the selected tap only raise nin.
xru1 tap1 tap0 vss sky130_fd_pr__res_high_po w=6.38 l=12.5
xru2 tap2 tap1 vss sky130_fd_pr__res_high_po w=6.38 l=12.5
xru3 tap3 tap2 vss sky130_fd_pr__res_high_po w=6.38 l=12.5
xru4 tap4 tap3 vss sky130_fd_pr__res_high_po w=6.38 l=12.5
xru5 tap5 tap4 vss sky130_fd_pr__res_high_po w=6.38 l=12.5
xru6 tap6 tap5 vss sky130_fd_pr__res_high_po w=6.38 l=12.5
xru7 nin tap6 vss sky130_fd_pr__res_high_po w=6.38 l=12.5

* tap selection, one tree level per bit, into M1's gate. The tree carries no current, so its
* on-resistance makes no error: a switch in series with Iin would sit near 0.75 V with little overdrive
* at ss, -40 C, and its resistance would move with the code and with temperature. W 4 keeps the path
* under 10 kohm there, under R1 in noise.
xsa0 mux0 trim0_d tap0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb0 mux0 trim0_n tap1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1 mux1 trim0_d tap2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1 mux1 trim0_n tap3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2 mux2 trim0_d tap4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2 mux2 trim0_n tap5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3 mux3 trim0_d tap6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb3 mux3 trim0_n nin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsc0 half0 trim1_d mux0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd0 half0 trim1_n mux1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsc1 half1 trim1_d mux2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1 half1 trim1_n mux3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xse0 nsel trim2_n half0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xse1 nsel trim2_d half1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* MB cascode bias diode, W 0.65 L 1.5: ncas sits between the needs of MC2 and M2 at every code and
* sign-off corner (at the code of most current Iin rises by up to 1.45 and squeezes MC2), and VDS(MS)
* keeps 100 mV over Vdsat at -40 C
xmb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1.5 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Trim pins. The pins all on vss select tap3, the untrimmed R1: trim0 and trim1 reach the tree inverted
* and trim2 buffered, so the pins read as a signed code from -4 (trim2 alone high, most R1) to +3 that
* raises the current by one step a count.

* Each pin has a keeper of W 0.42 L 8, gated by the pin's own inverter, which holds an open pin on vss
* and draws nothing from a driven one, and a gate of W 3 L 3 that keeps an open pin under the inverter's
* trip while vdd ramps. Its second inverter gives the other phase for the tree. The inverters are L 0.5,
* because an off pfet of L 0.15 leaks 37 nA at ff_hot, which the power-down budget cannot carry.

* trim0
xkeep0 trim0 trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0 vss trim0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn0 trim0_d trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp0 trim0_d trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim1
xkeep1 trim1 trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1 vss trim1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 trim1_d trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 trim1_d trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim2
xkeep2 trim2 trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2 vss trim2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 trim2_d trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 trim2_d trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26


* latch release: below about 1.5 V of supply a kick or a dip can leave nin near vdd, where the tree's
* nfet switches cannot pass a tap, so M1 loses its gate and the loop holds nd at vss with the outputs at
* up to 280 % of their current. This pfet drives M1's gate from nin whenever nd falls that far; running,
* nd is within 0.3 V of nin or above it, so it is off.
xmpl nsel nd nin vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends zebias_core
