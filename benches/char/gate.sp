Zebias gate: the sinks' gate and nb against temperature
.include $ROOT/cells/zebias.spice

* supply through 1 ohm, outputs at 1.2 V
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.control
set num_threads=1
save v(xdut.ng) v(xdut.nb) v(xdut.xsinks.ns1) v(xdut.nin)

* sweep in 1 C steps, so that index 67 is 27 C
dc temp -40 85 1

* take the levels at 27 C and the mean slopes over the sweep
let g = v(xdut.ng)
let b = v(xdut.nb)
let ng27_mv = g[67]*1e3
let nb27_mv = b[67]*1e3
let slope_ng_uv = (g[125]-g[0])/125*1e6
let slope_nb_uv = (b[125]-b[0])/125*1e6
let vds_ms_mv = v(xdut.xsinks.ns1)[67]*1e3
let vnin_mv = v(xdut.nin)[67]*1e3
print ng27_mv nb27_mv slope_ng_uv slope_nb_uv vds_ms_mv vnin_mv
.endc
.end
