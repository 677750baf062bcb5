Zebias floor: output current against output voltage down to 0 V
.include $ROOT/cells/zebias.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* both outputs forced through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* sweep down from 1.2 V in 5 mV steps, so that the operating point is the loaded one
.dc vo 1.2 0 -0.005

.control
set num_threads=1
save i(vm1) i(vm2)
run

* write the table for the post script
let iout1 = i(vm1)
let iout2 = i(vm2)
set wr_singlescale
set wr_vecnames
wrdata floor.txt iout1 iout2
.endc
.end
