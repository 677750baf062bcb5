Zebias dc: start-up transient, settled point, stack margins and loop gain
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 t0 t1 t2 npd zebias

* trim pins from the signed code (-4 to 3, every pin on vss at 0) and pd from its level (0 or 1, 1 for
* power-down), each following the supply through 1 kohm and an ammeter
.param code = 0
.param pd = 0
.param pin_r = 1k
.param bits = {code < 0 ? code + 8 : code}
etrim0 nd0 0 vdd 0 {bits - 2*floor(bits/2)}
etrim1 nd1 0 vdd 0 {floor(bits/2) - 2*floor(bits/4)}
etrim2 nd2 0 vdd 0 {floor(bits/4)}
vmt0 nd0 nr0 0
vmt1 nd1 nr1 0
vmt2 nd2 nr2 0
rt0 nr0 t0 {pin_r}
rt1 nr1 t1 {pin_r}
rt2 nr2 t2 {pin_r}
epd ndpd 0 vdd 0 {pd}
vmpd ndpd nrpd 0
rpd nrpd npd {pin_r}

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* replicas of the drawn devices at their bias, because the extraction keeps no device names: one M2
* unit, MC2, the kick, one finger of MP1, MP3 and MP4, and one unit of MS and MSC of the first sink.
* Each VCVS copies a node voltage without loading it.
.param unit_w = 4
.param unit_l = 3
erm2g rm2g 0 xdut.nb 0 1
erm2d rm2d 0 xdut.xcore.nc 0 1
xrm2 rm2d rm2g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1 ad={0.29*unit_w} as={0.29*unit_w}
+ pd={2*(unit_w + 0.29)} ps={2*(unit_w + 0.29)}
ermc2g rmc2g 0 xdut.ncas 0 1
ermc2d rmc2d 0 xdut.nd 0 1
xrmc2 rmc2d rmc2g rm2d 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erkg rkg 0 xdut.xstartup.nk 0 1
xrk rmc2d rkg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.param finger_w = 18.75
ermvdd rmvdd 0 vdd 0 1
ermpd rmpd 0 xdut.nd 0 1
ermp1 rmp1 0 xdut.nin 0 1
ermp3 rmp3 0 xdut.s 0 1
ermp4 rmp4 0 xdut.ncas 0 1
xrmp1 rmp1 rmpd rmvdd rmvdd sky130_fd_pr__pfet_01v8 w={finger_w} l=3 nf=1 ad={0.29*finger_w} as={0.29*finger_w}
+ pd={2*(finger_w + 0.29)} ps={2*(finger_w + 0.29)}
xrmp3 rmp3 rmpd rmvdd rmvdd sky130_fd_pr__pfet_01v8 w={finger_w} l=3 nf=1 ad={0.29*finger_w} as={0.29*finger_w}
+ pd={2*(finger_w + 0.29)} ps={2*(finger_w + 0.29)}
xrmp4 rmp4 rmpd rmvdd rmvdd sky130_fd_pr__pfet_01v8 w={finger_w} l=3 nf=1 ad={0.29*finger_w} as={0.29*finger_w}
+ pd={2*(finger_w + 0.29)} ps={2*(finger_w + 0.29)}

ermsg rmsg 0 xdut.ng 0 1
ermsd rmsd 0 xdut.xsinks.ns1 0 1
ermscg rmscg 0 xdut.ncas 0 1
ermsco rmsco 0 o1 0 1
xrms rmsd rmsg 0 0 sky130_fd_pr__nfet_01v8 w=11.75 l=6 nf=1 ad=3.34875 as=3.34875 pd=12.32 ps=12.32
xrmsc rmsco rmscg rmsd 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.85 as=5.4 pd=10.57 ps=21.08

* loop-gain copy of the top level, broken at the mirror diode: an ammeter carries I(M2) into nd and a
* current step adds to the diode current, so T = dI(M2) / (dI(M2) + step). Its supply is a dc source,
* because the dc sweep below starts from the source's dc value.
vsupl vsrcl 0 {vdd}
rsupl vsrcl vddl 1
xlmirror vddl lnd lnin lS lncas zebias_mirror
vml2 lnd lndc 0
xlcore lnin lnb lndc lS lncas lt0 lt1 lt2 vddl 0 zebias_core
xlstartup vddl lnin lnd lbyp 0 0 zebias_startup
xlfilter lS lnb lng lbyp 0 vddl 0 zebias_filter
xlsinks lo1 lo2 lng lncas 0 zebias_sinks
vlo lo1 0 1.2
vlo2 lo2 0 1.2
iinj lnd 0 0
elt0 lt0 0 vddl 0 {bits - 2*floor(bits/2)}
elt1 lt1 0 vddl 0 {floor(bits/2) - 2*floor(bits/4)}
elt2 lt2 0 vddl 0 {floor(bits/4)}

.options method=gear

.control
set num_threads=1
save i(vm1) i(vm2) i(vsup) i(vml2) i(vmt0) i(vmt1) i(vmt2) i(vmpd) v(t0) v(t1) v(t2) v(npd) v(xdut.ncas) v(xdut.xcore.nc) v(xdut.nd) v(xdut.nin) v(xdut.s) v(o1) v(xdut.xsinks.ns1) v(vdd)
save @m.xrm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xrmc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrmp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xrmp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrmp4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrms.msky130_fd_pr__nfet_01v8[vdsat] @m.xrmsc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrmsc.msky130_fd_pr__nfet_01v8[vth]
save @m.xrk.msky130_fd_pr__nfet_01v8[id] @m.xrmc2.msky130_fd_pr__nfet_01v8[id]
tran 10n 100u 0 50n

* settled currents
meas tran iout1 find i(vm1) at=99u
meas tran iout2 find i(vm2) at=99u
meas tran idd find i(vsup) at=99u
let iout_ua = iout1*1e6
print iout_ua
let iout_ua = iout2*1e6
print iout_ua
let idd_ua = -idd*1e6
print idd_ua

* largest current drawn from a control pin's source
meas tran ipin0 find i(vmt0) at=99u
meas tran ipin1 find i(vmt1) at=99u
meas tran ipin2 find i(vmt2) at=99u
meas tran ipinpd find i(vmpd) at=99u
let pin_current_na = max(max(abs(ipin0), abs(ipin1)), max(abs(ipin2), abs(ipinpd)))*1e9
print pin_current_na

* highest control pin, which a pin left open must hold near vss
meas tran vpin0 find v(t0) at=99u
meas tran vpin1 find v(t1) at=99u
meas tran vpin2 find v(t2) at=99u
meas tran vpinpd find v(npd) at=99u
let pin_level_mv = max(max(vpin0, vpin1), max(vpin2, vpinpd))*1e3
print pin_level_mv

* stack margins, VDS minus Vdsat
meas tran vds_m2 find v(xdut.xcore.nc) at=99u
meas tran vdsat_m2 find @m.xrm2.msky130_fd_pr__nfet_01v8[vdsat] at=99u
meas tran vds_mc2 find v(xdut.nd) at=99u
meas tran vdsat_mc2 find @m.xrmc2.msky130_fd_pr__nfet_01v8[vdsat] at=99u
meas tran vdd_pin find v(vdd) at=99u
meas tran v_nin find v(xdut.nin) at=99u
meas tran vdsat_mp1 find @m.xrmp1.msky130_fd_pr__pfet_01v8[vdsat] at=99u
meas tran v_s find v(xdut.s) at=99u
meas tran vdsat_mp3 find @m.xrmp3.msky130_fd_pr__pfet_01v8[vdsat] at=99u
meas tran v_ncas find v(xdut.ncas) at=99u
meas tran vdsat_mp4 find @m.xrmp4.msky130_fd_pr__pfet_01v8[vdsat] at=99u
meas tran vds_ms find v(xdut.xsinks.ns1) at=99u
meas tran vdsat_ms find @m.xrms.msky130_fd_pr__nfet_01v8[vdsat] at=99u
meas tran vdsat_msc find @m.xrmsc.msky130_fd_pr__nfet_01v8[vdsat] at=99u
meas tran vth_msc find @m.xrmsc.msky130_fd_pr__nfet_01v8[vth] at=99u
let margin_m2_mv = (vds_m2 - vdsat_m2)*1e3
let margin_mc2_mv = (vds_mc2 - vds_m2 - vdsat_mc2)*1e3
let margin_mp1_mv = (vdd_pin - v_nin - abs(vdsat_mp1))*1e3
let margin_mp3_mv = (vdd_pin - v_s - abs(vdsat_mp3))*1e3
let margin_mp4_mv = (vdd_pin - v_ncas - abs(vdsat_mp4))*1e3
let margin_ms_mv = (vds_ms - vdsat_ms)*1e3
let margin_msc_mv = (1.2 - vds_ms - vdsat_msc)*1e3
let out_floor_v = v_ncas - vth_msc + 0.05
print margin_m2_mv margin_mc2_mv margin_mp1_mv margin_mp3_mv margin_mp4_mv margin_ms_mv margin_msc_mv out_floor_v

* smallest stack margin, the sinks aside, which the temp bench takes over the sweep
let stack_margin_mv = min(min(min(margin_m2_mv, margin_mc2_mv), min(margin_mp1_mv, margin_mp3_mv)), min(margin_mp4_mv, margin_msc_mv))
print stack_margin_mv

* start-up kick left at the settled point, as a share of I(M2), which MC2 carries
meas tran i_kick find @m.xrk.msky130_fd_pr__nfet_01v8[id] at=99u
meas tran i_m2 find @m.xrmc2.msky130_fd_pr__nfet_01v8[id] at=99u
let kick_pct = 100*abs(i_kick)/i_m2
print kick_pct

* loop gain from the copy, by a dc step of 40 nA about the settled point
save v(lnin)
dc iinj -20n 20n 20n
let im2 = i(vml2)
if im2[1] < 1u
  echo "loop-gain copy did not start: I(M2) = $&im2[1] A"
else
  let dim2 = im2[2] - im2[0]
  let loop_gain = abs(dim2/(dim2 + 40n))
  print loop_gain
end
.endc
.end
