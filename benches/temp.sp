Zebias temp: output current against temperature
.include $ROOT/cells/zebias.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* one MS unit of each sink at its bias, since the extraction keeps no device names; each VCVS copies a
* node voltage without loading it
erg rg 0 xdut.ng 0 1
erd1 rd1 0 xdut.xsinks.ns1 0 1
erd2 rd2 0 xdut.xsinks.ns2 0 1
xrms1 rd1 rg 0 0 sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xrms2 rd2 rg 0 0 sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32

.control
set num_threads=1
save i(vm1) i(vm2) v(xdut.xsinks.ns1) v(xdut.xsinks.ns2)
save @m.xrms1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrms2.msky130_fd_pr__nfet_01v8[vdsat]

* sweep in 1 C steps so that 27 C is a point
dc temp -40 85 1

* write the table for the post script
let iout1 = i(vm1)
let iout2 = i(vm2)
set wr_singlescale
set wr_vecnames
wrdata temp.txt iout1 iout2

* sinks' smallest VDS minus Vdsat over the sweep
let margin1 = v(xdut.xsinks.ns1) - @m.xrms1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = v(xdut.xsinks.ns2) - @m.xrms2.msky130_fd_pr__nfet_01v8[vdsat]
let ms_margin_cold_mv = margin1[0]*1e3
let ms_margin_hot_mv = margin1[length(margin1)-1]*1e3
let ms_margin_min_mv = min(vecmin(margin1), vecmin(margin2))*1e3
print ms_margin_cold_mv ms_margin_hot_mv ms_margin_min_mv
.endc
.end
