Zebias wake: output current after power-down, with pd driven through 1 kohm
.include $ROOT/cells/zebias.spice

* supply: a 1 us ramp at 1 us
.param held = 0
.param tramp = 1u
vsup vsrc 0 pwl(0 0 1u 0 {1u + tramp} {vdd})
rsup vsrc vdd 1

* pd at the supply's level through 1 kohm with 1 ns edges. With held = 0 it is low through the ramp and
* high from 40 us to 60 us. With held = 1 it is high through the ramp until 20 us after it. A second
* power-down of 20 us follows 40 us after the first wake, and the run ends 40 us after the second.
.param tfall1 = {held > 0.5 ? 1u + tramp + 20u : 60u}
.param trise1 = {held > 0.5 ? 0 : 40u}
.param trise2 = {tfall1 + 40u}
.param tfall2 = {tfall1 + 60u}
.param tstop = {tfall2 + 40u}
vpdlevel npdlevel 0 pwl(0 {held} {trise1} {held} {trise1 + 1n} 1 {tfall1} 1 {tfall1 + 1n} 0
+ {trise2} 0 {trise2 + 1n} 1 {tfall2} 1 {tfall2 + 1n} 0)
bpd npdsrc 0 v = v(vdd)*v(npdlevel)
rpd npdsrc npd 1k
xdut vdd 0 o1 o2 0 0 0 npd zebias

* edges of pd that bound the two wakes, carried as voltages
vtf1 ntf1 0 {tfall1}
vtr2 ntr2 0 {trise2}
vtf2 ntf2 0 {tfall2}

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
save i(vm1) i(vm2) v(vdd) v(npd) v(ntf1) v(ntr2) v(ntf2) v(xdut.byp) v(xdut.xstartup.nk)
run

* write the table for the post script, with the fast path, the kick gate and pd for the plot
let iout1 = i(vm1)
let iout2 = i(vm2)
let t_fall1 = v(ntf1)
let t_rise2 = v(ntr2)
let t_fall2 = v(ntf2)
let byp = v(xdut.byp)
let nk = v(xdut.xstartup.nk)
let vdd = v(vdd)
let pd = v(npd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt iout1 iout2 t_fall1 t_rise2 t_fall2 byp nk vdd pd
.endc
.end
