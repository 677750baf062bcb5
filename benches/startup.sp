Zebias startup: output current after a supply ramp
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm, tramp set by the run
.param tdelay = 1u
.param tstop = {tdelay + tramp + 100u}
vsup vsrc 0 pwl(0 0 {tdelay} 0 {tdelay + tramp} {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 t0 t1 t2 npd zebias

* trim pins from the signed code (-4 to 3, every pin on vss at 0) and pd from its level (0 or 1, 1 for
* power-down), each following the supply through 1 kohm
.param code = 0
.param pd = 0
.param pin_r = 1k
.param bits = {code < 0 ? code + 8 : code}
etrim0 nd0 0 vdd 0 {bits - 2*floor(bits/2)}
etrim1 nd1 0 vdd 0 {floor(bits/2) - 2*floor(bits/4)}
etrim2 nd2 0 vdd 0 {floor(bits/4)}
rt0 nd0 t0 {pin_r}
rt1 nd1 t1 {pin_r}
rt2 nd2 t2 {pin_r}
epd ndpd 0 vdd 0 {pd}
rpd ndpd npd {pin_r}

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
save i(vm1) i(vm2) v(nt0) v(vdd) v(xdut.byp) v(xdut.ng) v(xdut.xfilter.nt) v(xdut.xstartup.nk)
run

* write the table for the post script, with the fast path, the sink gate, the filter tap and the kick gate
let iout1 = i(vm1)
let iout2 = i(vm2)
let t0 = v(nt0)
let byp = v(xdut.byp)
let ng = v(xdut.ng)
let tap = v(xdut.xfilter.nt)
let nk = v(xdut.xstartup.nk)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iout1 iout2 t0 byp ng tap nk vdd
.endc
.end
