Zebias startup: output current after a supply ramp
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm, tramp set by the run
.param tdelay = 1u
.param tstop = {tdelay + tramp + 100u}
vsup vsrc 0 pwl(0 0 {tdelay} 0 {tdelay + tramp} {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 zebias

* time at which the source reaches 1.62 V, carried as a voltage
vt0 nt0 0 {tdelay + tramp*1.62/vdd}

* outputs end at 1.2 V through 10 kohm and 1 pF
vl vload 0 1.2
vm1 vload nl1 0
rl1 nl1 o1 10k
cl1 o1 0 1p
vm2 vload nl2 0
rl2 nl2 o2 10k
cl2 o2 0 1p

* cap the step near 50 ns
.tran 10n {tstop} 0 50n

.options method=gear

.control
set num_threads=1
save i(vm1) i(vm2) v(nt0)
run

* write the table for the post script
let iout1 = i(vm1)
let iout2 = i(vm2)
let t0 = v(nt0)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iout1 iout2 t0
.endc
.end
