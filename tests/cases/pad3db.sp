Matched 3 dB pad noise
* The pad is a 3.0103 dB pi attenuator (K = sqrt 2), so at 290 K its noise figure equals its loss.
* Shunt arms are 50 (K + 1)/(K - 1) ohm and the series arm 50 (K^2 - 1)/(2 K) ohm.

* source and load, noiseless
vsrc in 0 dc 0 ac 1
rsrc in a 50 noisy=0
rload out 0 50 noisy=0

* pi pad
rshunt1 a 0 291.42136
rseries a out 17.677670
rshunt2 out 0 291.42136

.temp 16.85
.noise v(out) vsrc dec 1 1e9 1e9

.control
set num_threads=1
run

* take output density
setplot noise1
let sout = onoise_spectrum^2
print onoise_spectrum sout

* take gain from source EMF
ac dec 1 1e9 1e9
let gain = mag(v(out))
print gain

* write nf table
echo "$&noise1.frequency $&noise1.sout $&gain 50" > pad3db.nf
.endc
.end
