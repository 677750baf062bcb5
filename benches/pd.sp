Zebias pd: supply and output currents in power-down
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1

* pd at the supply's level through 1 kohm, rising with a 1 ns edge once the loop has settled
.param tpd = 40u
vpdlevel npdlevel 0 pwl(0 0 {tpd} 0 {tpd + 1n} 1)
bpd npdsrc 0 v = v(vdd)*v(npdlevel)
rpd npdsrc npd 1k
xdut vdd 0 o1 o2 0 0 0 npd zebias

* each output held at the supply by its own source, which draws nothing from vdd
eo1 no1 0 vdd 0 1
vm1 no1 o1 0
eo2 no2 0 vdd 0 1
vm2 no2 o2 0

* averaging window, carried as voltages. In power-down ncas is left to discharge through its diode MB,
* which slows as it falls, so the currents take milliseconds to settle. From 4 ms to 8 ms both figures
* read within 1 % of a window from 8 ms to 16 ms at every sign-off corner (schematic, signoff sim).
.param tstart = 4m
.param tend = 8m
vts nts 0 {tstart}
vte nte 0 {tend}

.tran 10n {tend} 0 1u

.options method=gear

.control
set num_threads=1
save i(vsup) i(vm1) i(vm2) v(nts) v(nte)
run

* write the table for the post script
let isupply = -i(vsup)
let iout1 = i(vm1)
let iout2 = i(vm2)
let t_start = v(nts)
let t_end = v(nte)
set wr_singlescale
set wr_vecnames
wrdata pd.txt isupply iout1 iout2 t_start t_end
.endc
.end
