Zebias supply: output current against supply voltage
.include $ROOT/cells/zebias.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.control
set num_threads=1
save i(vm1) i(vm2)

* sweep in 10 mV steps so that 1.8 V is a point
dc vsup 1.62 1.98 0.01

* write the table for the post script
let iout1 = i(vm1)
let iout2 = i(vm2)
set wr_singlescale
set wr_vecnames
wrdata supply.txt iout1 iout2
.endc
.end
