Zebias block_filter: settling of the sink gate after a step on S
.include $ROOT/cells/zebias_filter.spice
.include $ROOT/cells/zebias_sinks.spice

* nb held, S stepped from 0.65 V to 1.35 V through 1 kohm
.param tstep = 1u
vnb nb 0 0.65
vs nsrc 0 pwl(0 0.65 {tstep} 0.65 {tstep + 100n} 1.35)
rs nsrc S 1k
vdd vdd 0 {vdd}
xdut S nb ng 0 0 vdd 0 zebias_filter

* step time, carried as a voltage
vt0 nt0 0 {tstep}

* the sink pair loads ng, outputs at 1.2 V and cascode gates at 1.0 V
vout out 0 1.2
vcas ncas 0 1.0
xsinks out out ng ncas 0 zebias_sinks

* fast path, a second copy with byp held at the supply from the start and its own sinks
xfast Sf nb ngf vdd 0 vdd 0 zebias_filter
rsf nsrc Sf 1k
xsinksf out out ngf ncas 0 zebias_sinks

.options method=gear

.control
set num_threads=1
save v(ng) v(nt0) v(ngf)
tran 10n 80u 0 50n

* take the levels before the step, at the end and at 90 % of the change
let vng = v(ng)
let t = time
let t0 = v(nt0)[0]
let last = length(vng) - 1
let v_start = vng[0]
let v_end = vng[last]
let change = v_end - v_start
let level = v_start + 0.9*change

* find the drift over the last 20 us as a share of the change
let k = last
while k > 0 and t[k] > t[last] - 20u
  let k = k - 1
end
let drift = abs(v_end - vng[k])/abs(change)

if change < 1m
  echo "block_filter: FAILED, V(ng) moved by only $&change V after the step"
else
  if drift > 0.01
    echo "block_filter: FAILED, V(ng) has not settled and still moves by $&drift of its change over the last 20 us"
  else
    * interpolate the last crossing of the 90 % level
    let k = last
    while k > 0 and vng[k] >= level
      let k = k - 1
    end
    let next = k + 1
    let t_cross = t[k] + (level - vng[k])*(t[next] - t[k])/(vng[next] - vng[k])
    let t90_us = (t_cross - t0)*1e6
    print t90_us
  end
end

* time the fast path's gate into 0.25 mV of its end value
let vfast = v(ngf)
let f_end = vfast[last]
let k = last
while k > 0 and abs(vfast[k] - f_end) <= 0.25m
  let k = k - 1
end
if k = 0 or abs(f_end - vfast[0]) < 1m
  echo "block_filter: FAILED, the fast path's gate did not move after the step"
else
  let fast_settle_us = (t[k] - t0)*1e6
  print fast_settle_us
end
.endc
.end
