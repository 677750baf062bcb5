Zebias block_sinks: match of the two sink currents
.include $ROOT/cells/zebias_sinks.spice

* gate at its tt value from the filter, cascode gate at its tt value from MB
vng ng 0 0.623
vcas ncas 0 1.0

* outputs at 1.2 V through ammeters
vout vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0
xdut o1 o2 ng ncas 0 zebias_sinks

.control
set num_threads=1
save i(vm1) i(vm2) v(xdut.ns1) v(xdut.ns2)
op

* ratio of the two currents, refused when either sink is off
let i1 = i(vm1)
let i2 = i(vm2)
if i1 < 1u or i2 < 1u
  let i1_ua = i1*1e6
  let i2_ua = i2*1e6
  echo "block_sinks: FAILED, a sink carries under 1 uA (out1 $&i1_ua uA, out2 $&i2_ua uA)"
else
  let sink_ratio_pct = 100*(i1/i2 - 1)
  print sink_ratio_pct
  let isink_ua = i1*1e6
  print isink_ua
  let isink_ua = i2*1e6
  print isink_ua
  let vds1_mv = v(xdut.ns1)*1e3
  let vds2_mv = v(xdut.ns2)*1e3
  echo "VDS of MS1 and MS2: $&vds1_mv mV and $&vds2_mv mV"
end
.endc
.end
