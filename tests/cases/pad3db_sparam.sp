Matched 3 dB pad S-parameters
* Same pi pad as pad3db.sp. S21 = S12 = 1/sqrt 2 and S11 = S22 = 0, so K = (1 + 0.5^2) / (2 * 0.5) = 1.25.

* ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

* pi pad
rshunt1 in 0 291.42136
rseries in out 17.677670
rshunt2 out 0 291.42136

.sp dec 10 1e7 1e10

.control
set num_threads=1
run

* write Touchstone file
* Without Rbase in the plot wrs2p refuses to write.
let Rbase = 50
wrs2p pad3db.s2p
.endc
.end
