* Zebias bias-current reference
* The five leaf cells, joined as the macro zebias joins them. The cw_ capacitors stand for the macro's straps
* and buses: each is the capacitance of the net in Magic's c extraction of the macro, less that of the same net
* in the five extracted leaf cells, rounded up to the femtofarad and put to vss (the extraction holds part of it
* as coupling to the neighbouring net). They are ideal elements, which the macro's LVS takes out again. The
* straps that feed the core's inverters and the filter's fast path belong to vdd and need none. Most of each
* bus value comes from the leaves' met2 tracks under the vss sheet of CF, which only the macro holds.
.subckt zebias vdd vss iout1 iout2 trim0 trim1 trim2 pd
xmirror vdd nd nin S ncas zebias_mirror
xcore nin nb nd S ncas trim0 trim1 trim2 vdd vss zebias_core
xstartup vdd nin nd byp pd vss zebias_startup
xfilter S nb ng byp pd vdd vss zebias_filter
xsinks iout1 iout2 ng ncas vss zebias_sinks

* CF over the devices: MIM with the vss plate on met3 and ng on the met4 plate, because the mirror's
* gates, well and taps move with vdd and would couple the supply into an ng plate on met3
xcfm1 ng vss sky130_fd_pr__cap_mim_m3_1 w=56.65 l=32.92
xcfm2 ng vss sky130_fd_pr__cap_mim_m3_1 w=26.12 l=38.57
xcfm3 ng vss sky130_fd_pr__cap_mim_m3_1 w=66.09 l=65.95
xcfm4 ng vss sky130_fd_pr__cap_mim_m3_1 w=19.78 l=36.15
cw_nd nd vss 64f        $ the nd bus up the left channel and the straight strap over to the start-up
cw_nin nin vss 33f      $ the nin bus and the met3 jog down to the start-up
cw_S S vss 49f          $ the longest bus, from the filter's head to the mirror
cw_ncas ncas vss 42f    $ the ncas bus from the sinks to the mirror
cw_nb nb vss 35f        $ the nb bus from the filter's head to the core, crossing the filter on met2
cw_ng ng vss 728f       $ the met4 riser from the filter to the sinks, and the CF top plates beyond their MIM devices
cw_byp byp vss 11f      $ the byp strap down the right edge from the start-up to the filter
cw_iout1 iout1 vss 19f  $ the out1 bus and its pin; about 12 fF of it couples to iout2
cw_iout2 iout2 vss 24f  $ the out2 bus, its jog and its pin
cw_trim0 trim0 vss 11f  $ the trim0 pin and its met4 strap over MD to the core's pad
cw_trim1 trim1 vss 16f  $ the trim1 pin and its met4 strap
cw_trim2 trim2 vss 19f  $ the trim2 pin and its met4 strap
cw_pd pd vss 40f        $ the pd pin and its met4 strap beside CF to the filter and the start-up; about 9 fF of it couples to ng
.ends zebias
