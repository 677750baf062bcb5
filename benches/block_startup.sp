Zebias block_startup: kick current with the loop off and nearly running, the release delay and its re-arm
.include $ROOT/cells/zebias_startup.spice

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* mirror diode gate held 1 V under the supply through an ammeter
vnd nhold 0 {vdd - 1}
vmd nhold nd 0

* sense input, set by the sweep
vnin nin 0 0
xdut vdd nin nd byp 0 0 zebias_startup

* release timer, a second copy: the mirror diode on nd carries a fixed 6.6 uA, and nin steps from 0 V to
* 0.7 V at 2 us, which ends the kick
xmpd ndr ndr vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=3
idiode ndr 0 6.6u
vninr ninr 0 pwl(0 0 2u 0 2.1u 0.7)
xtimer vdd ninr ndr bypr 0 0 zebias_startup

* collapse re-arm, a third copy: the same diode and nin at 0.7 V from the start, so it runs released.
* From 20 us to 25 us its own supply dips to 1.2 V and a switch pulls nd to vss, as the core does in a
* supply dip, which must assert byp again and restart the count from the end of the dip
vsupc vsrcc 0 pwl(0 {vdd} 20u {vdd} 20.1u 1.2 25u 1.2 25.1u {vdd})
rsupc vsrcc vddc 1
xmpc ndc ndc vddc vddc sky130_fd_pr__pfet_01v8 w=150 l=3
idc ndc 0 6.6u
xmcs ndc ncol 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
vcol ncol 0 pwl(0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0)
vninc ninc 0 0.7
xcollapse vddc ninc ndc bypc 0 0 zebias_startup

.options method=gear

.control
set num_threads=1
save i(vmd) v(bypr) v(bypc) v(vdd) v(vddc)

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

* time the release from the end of the kick to byp under 90 % of the supply
tran 10n 40u 0 50n
meas tran t_release when v(bypr)='0.9*v(vdd)' fall=last
if t_release > 2u
  let release_delay_us = (t_release - 2u)*1e6
  print release_delay_us
else
  echo "block_startup: FAILED, byp did not fall after the kick"
end

* time the second release from the end of the collapse, after byp has risen again during it
meas tran t_rearm when v(bypc)='0.9*v(vddc)' rise=1
meas tran t_rerelease when v(bypc)='0.9*v(vddc)' fall=last
if t_rearm > 20u and t_rearm < 25.1u and t_rerelease > 25.1u
  let rearm_delay_us = (t_rerelease - 25.1u)*1e6
  print rearm_delay_us
else
  echo "block_startup: FAILED, byp was not asserted again by the collapse of nd"
end
.endc
.end
