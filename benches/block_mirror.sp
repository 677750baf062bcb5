Zebias block_mirror: copy error of MP1, MP3 and MP4 against the diode MP0
.include $ROOT/cells/zebias_mirror.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* diode current, the loop current at tt, sunk out of nd through an ammeter, with a unit ac current
* for the capacitance of nd
.param idiode = 6.6u
vm0 nd nsink 0
isink nsink 0 dc {idiode} ac 1

* set current, carried as a voltage
vset nset 0 {idiode}

* copies held at V(nd) through ammeters, by a source that the control block sets to V(nd), so that
* the drains stay still in the ac run as they do on the loop's nodes
vhold nheld 0 dc 0
vm1 nin nheld 0
vm3 S nheld 0
vm4 ncas nheld 0
xdut vdd nd nin S ncas zebias_mirror

.control
set num_threads=1
save i(vm0) i(vm1) i(vm3) i(vm4) v(nd) v(vdd) v(nset)

* the copies do not load nd, so the first point gives V(nd) and the second holds the drains there
op
let vnd_first = v(nd)
alter vhold dc = vnd_first
op

* check that the diode carries the set current inside the supply
let i0 = i(vm0)
let iset = v(nset)
let vnd = v(nd)
let vsg_mv = (v(vdd) - vnd)*1e3
if abs(i0/iset - 1) > 1e-3 or vnd < 0
  echo "block_mirror: FAILED, the diode carries $&i0 A against $&iset A set, with V(nd) at $&vnd V"
else
  * compare each copy with the diode
  let mp1_pct = abs(i(vm1)/i0 - 1)*100
  let mp3_pct = abs(i(vm3)/i0 - 1)*100
  let mp4_pct = abs(i(vm4)/i0 - 1)*100
  echo "VSG of MP0: $&vsg_mv mV"
  echo "copy errors of MP1, MP3 and MP4: $&mp1_pct, $&mp3_pct and $&mp4_pct %"

  * take the worst copy
  let copy_error_pct = mp1_pct
  if mp3_pct > copy_error_pct
    let copy_error_pct = mp3_pct
  end
  if mp4_pct > copy_error_pct
    let copy_error_pct = mp4_pct
  end
  print copy_error_pct

  * capacitance of nd from its admittance at 1 MHz, where the unit ac current drawn out of nd sees the diode's gm
  * and the gate, junction and wire capacitance in parallel
  ac lin 1 1meg 1meg
  let nd_cap_pf = -imag(1/v(nd))/(2*pi*1e6)*1e12
  print nd_cap_pf
end
.endc
.end
