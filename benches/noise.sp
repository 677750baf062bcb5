Zebias noise: output noise current at 100 kHz and 10 kHz
.include $ROOT/cells/zebias.spice

* supply through 1 ohm, also the noise input reference
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
xdut vdd 0 o1 o2 0 0 0 0 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

* unity transresistances turn each output current into a noiseless voltage
h1 nmeas1 0 vm1 1
h2 nmeas2 0 vm2 1

.control
set num_threads=1

* run each output at the single frequency
noise v(nmeas1) vsup lin 1 100k 100k
let in_pa = onoise_spectrum*1e12
print in_pa
noise v(nmeas2) vsup lin 1 100k 100k
let in_pa = onoise_spectrum*1e12
print in_pa

* run each output again at 10 kHz, nearer the flicker corner
noise v(nmeas1) vsup lin 1 10k 10k
let in_10k_pa = onoise_spectrum*1e12
print in_10k_pa
noise v(nmeas2) vsup lin 1 10k 10k
let in_10k_pa = onoise_spectrum*1e12
print in_10k_pa
.endc
.end
