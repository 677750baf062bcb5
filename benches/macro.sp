Zebias macro: output currents of the drawn macro after a supply ramp
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.options method=gear

.control
set num_threads=1
save i(vm1) i(vm2) i(vsup)
tran 10n 100u 0 50n

* settled currents at 99 us, refused unless they stand within 0.1 % of their value 10 us before
meas tran iout1 find i(vm1) at=99u
meas tran iout2 find i(vm2) at=99u
meas tran early1 find i(vm1) at=89u
meas tran early2 find i(vm2) at=89u
meas tran idd find i(vsup) at=99u
if abs(early1/iout1 - 1) > 1m or abs(early2/iout2 - 1) > 1m
  echo "macro: FAILED, the outputs still move between 89 us and 99 us"
else
  let iout_ua = iout1*1e6
  print iout_ua
  let iout_ua = iout2*1e6
  print iout_ua
  let idd_ua = -idd*1e6
  print idd_ua
end
.endc
.end
