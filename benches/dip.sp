Zebias dip: output current through a supply dip to 1.2 V
.include $ROOT/cells/zebias.spice

* supply through 1 ohm: a 1 us ramp at 1 us, then at tdip a 1 us fall to 1.2 V, 5 us there and a 1 us
* rise back
.param tdip = 60u
.param vdip = 1.2
.param tstop = {tdip + 7u + 100u}
vsup vsrc 0 pwl(0 0 1u 0 2u {vdd} {tdip} {vdd} {tdip + 1u} {vdip} {tdip + 6u} {vdip} {tdip + 7u} {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* start of the dip and end of the rise back, carried as voltages
vtdip ntdip 0 {tdip}
vtret ntret 0 {tdip + 7u}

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
save i(vm1) i(vm2) v(ntdip) v(ntret) v(xdut.xstartup.nk)
run

* write the table for the post script
let iout1 = i(vm1)
let iout2 = i(vm2)
let nk = v(xdut.xstartup.nk)
let t_dip = v(ntdip)
let t_return = v(ntret)
set wr_singlescale
set wr_vecnames
wrdata dip.txt iout1 iout2 nk t_dip t_return
.endc
.end
