Zebias dc: start-up transient and settled point
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.control
set num_threads=1
tran 10n 100u
meas tran iout1 find i(vm1) at=99u
meas tran iout2 find i(vm2) at=99u
meas tran idd find i(vsup) at=99u
let iout_ua = -iout1*1e6
print iout_ua
let iout_ua = -iout2*1e6
print iout_ua
let idd_ua = -idd*1e6
print idd_ua
print v(xdut.nb) v(xdut.nin) v(xdut.nd) v(xdut.S) v(xdut.ncas) v(xdut.ng)
.endc
.end
