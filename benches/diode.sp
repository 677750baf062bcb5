Zebias diode: each output into a plain PMOS diode, against the same IP at 1.2 V
.include $ROOT/cells/zebias.spice

* one supply ramp through 1 ohm for two copies of the IP
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias
xref vdd 0 r1 r2 0 0 0 0 zebias

* the first copy sinks from two pfet_01v8 diodes of W 20 um, L 1 um on vdd, through ammeters
vm1 d1 o1 0
xd1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vm2 d2 o2 0
xd2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* the second copy has its outputs at 1.2 V through ammeters, as in the dc bench
vo vout 0 1.2
vr1 vout r1 0
vr2 vout r2 0

.options method=gear

.control
set num_threads=1
save i(vm1) i(vm2) i(vr1) i(vr2) v(o1) v(o2)
tran 10n 100u 0 50n

* settled figures at 99 us: the diode voltage and the change of each current from its 1.2 V value
meas tran id1 find i(vm1) at=99u
meas tran id2 find i(vm2) at=99u
meas tran ir1 find i(vr1) at=99u
meas tran ir2 find i(vr2) at=99u
meas tran vd1 find v(o1) at=99u
meas tran vd2 find v(o2) at=99u
if ir1 < 1u or ir2 < 1u
  echo "diode: FAILED, the reference copy carries under 1 uA"
else
  let diode_dev_pct = 100*abs(id1/ir1 - 1)
  print diode_dev_pct
  let diode_dev_pct = 100*abs(id2/ir2 - 1)
  print diode_dev_pct
  let diode_v = vd1
  print diode_v
  let diode_v = vd2
  print diode_v
end
.endc
.end
