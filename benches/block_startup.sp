Zebias block_startup: kick current with the loop off and nearly running
.include $ROOT/cells/zebias_startup.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* mirror diode gate held 1 V under the supply through an ammeter
vnd nhold 0 {vdd - 1}
vmd nhold nd 0

* sense input, set by the sweep
vnin nin 0 0
xdut vdd nin nd byp 0 zebias_startup

.control
set num_threads=1
save i(vmd)

* take nin at 0 V, then at 0.65 V
dc vnin 0 0.65 0.65
let ind = i(vmd)
if length(ind) < 2
  echo "block_startup: FAILED, the sweep on nin did not finish"
else
  let kick_on_ua = ind[0]*1e6
  let kick_off_na = ind[1]*1e9
  print kick_on_ua
  print kick_off_na
end
.endc
.end
