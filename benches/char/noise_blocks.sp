Zebias noise blocks: iout1 noise with every device's contribution
.include $ROOT/cells/zebias.spice

* supply through 1 ohm, also the noise input reference
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* unity transresistance turns iout1 into a noiseless voltage
h1 nmeas1 0 vm1 1

.control
set num_threads=1
set filetype=ascii

* check that the loop runs before the noise sweep
op
let iout1_ua = i(vm1)*1e6
print iout1_ua

* sweep 10 points a decade with one summary a point, so every device is kept
noise v(nmeas1) vsup dec 10 100 10meg 1

* write the spectra of every device for the grouping script
setplot noise1
write noise_blocks.raw all

* print the totals at 1 kHz, 10 kHz and 100 kHz, points 10, 20 and 30 of the sweep
let in_pa = onoise_spectrum*1e12
let in_1k_pa = in_pa[10]
let in_10k_pa = in_pa[20]
let in_100k_pa = in_pa[30]
print in_1k_pa in_10k_pa in_100k_pa
.endc
.end
