Zebias vout: output current against output voltage
.include $ROOT/cells/zebias.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* both outputs forced through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* sweep from 0.9 V to the supply in 10 mV steps, 1.2 V included
.dc vo 0.9 {vdd} 0.01

.control
set num_threads=1
save i(vm1) i(vm2)
run

* write the table for the post script
let iout1 = i(vm1)
let iout2 = i(vm2)
set wr_singlescale
set wr_vecnames
wrdata vout.txt iout1 iout2
.endc
.end
