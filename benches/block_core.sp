Zebias block_core: input current at the Nagata peak of the core alone
.include $ROOT/cells/zebias_core.spice

* feed nin, and copy its current into S and ncas
vsense 0 nfeed 0
iin nfeed nin dc 1u
fs 0 S vsense 1
fcas 0 ncas vsense 1

* mirror diode gate held at 0.8 V through an ammeter
vnd nhold 0 0.8
vmd nhold nd 0
* trim drivers on the corner's supply, every trim pin on vss
vsup vdd 0 {vdd}
xdut nin nb nd S ncas 0 0 0 vdd 0 zebias_core

.control
set num_threads=1
save v(nb) i(vsense)

* sweep the input current in 50 nA steps
dc iin 0.5u 20u 50n
let vnb = v(nb)
let iin_ua = i(vsense)*1e6

* find the highest point of V(nb)
let last = length(vnb) - 1
let top = 0
let k = 1
while k <= last
  if vnb[k] > vnb[top]
    let top = k
  end
  let k = k + 1
end

* refine the peak on a parabola through its neighbours
if top = 0 or top = last
  let edge_ua = iin_ua[top]
  echo "block_core: FAILED, no peak of V(nb) inside the sweep, highest point at the sweep end $&edge_ua uA"
else
  let below = top - 1
  let above = top + 1
  let bend = vnb[below] - 2*vnb[top] + vnb[above]
  let shift = 0.5*(vnb[below] - vnb[above])/bend
  let step = iin_ua[above] - iin_ua[top]
  let peak_ua = iin_ua[top] + shift*step
  let vnb_peak_mv = vnb[top]*1e3
  print peak_ua
  echo "V(nb) at the peak: $&vnb_peak_mv mV"
end
.endc
.end
