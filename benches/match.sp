Zebias match: difference between the two outputs
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.options method=gear

.control
set num_threads=1
save i(vm1) i(vm2)
tran 10n 60u 0 50n

* settled outputs
meas tran iout1 find i(vm1) at=59u
meas tran iout2 find i(vm2) at=59u
let mismatch_pct = 200*(iout1 - iout2)/(iout1 + iout2)
print mismatch_pct
.endc
.end
