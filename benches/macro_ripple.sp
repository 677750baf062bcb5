Zebias macro_ripple: output current ripple of the drawn macro at 1 MHz per volt of supply
.include $ROOT/cells/zebias.spice

* supply through 1 ohm, with the ripple input
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.control
set num_threads=1
save i(vm1) i(vm2)

* keep the dc currents as variables, because the ac plot replaces the op vectors
op
let idc1 = i(vm1)
let idc2 = i(vm2)
set idc1 = "$&idc1"
set idc2 = "$&idc2"
ac lin 1 1meg 1meg

if abs($idc1) < 1u or abs($idc2) < 1u
  echo "macro_ripple: FAILED, the dc currents are $idc1 A and $idc2 A, under 1 uA"
else
  let ripple_1m_pct = mag(i(vm1))/abs($idc1)*100
  print ripple_1m_pct
  let ripple_1m_pct = mag(i(vm2))/abs($idc2)*100
  print ripple_1m_pct
end
.endc
.end
