* Zebias bias-current reference
.subckt zebias vdd vss iout1 iout2
xmirror vdd nd nin S ncas zebias_mirror
xcore nin nb nd S ncas vss zebias_core
xstartup vdd nin nd vss zebias_startup
xfilter S nb ng vss zebias_filter
xsinks iout1 iout2 ng ncas vss zebias_sinks
.ends zebias
