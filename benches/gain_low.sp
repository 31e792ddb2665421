* antler-step gain from 100 MHz to 1 GHz, low range

.include "$ROOT/benches/application.inc"
.include "$ROOT/circuits/ota5.sp"
.include "$ROOT/circuits/servo_ref.sp"
.include "$ROOT/circuits/servo_in.sp"
.include "$ROOT/circuits/servo_out.sp"
.include "$ROOT/circuits/replica_bias.sp"
.include "$ROOT/circuits/antler_core.sp"
.include "$ROOT/circuits/decap.sp"
.include "$ROOT/circuits/antler_step.sp"

* supplies
VDD SUPPLY 0 {vdd}
VRANGE RANGE 0 0

* device and board
XDUT VDD 0 RFIN RFOUT RANGE antler_step
XBOND SUPPLY VDD app_supply
XBIN P1 RFIN app_dc_in
XBOUT P2 RFOUT app_dc_out
XCHOKE SUPPLY RFOUT app_choke

* ports
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50

* start Newton near the bias
.include "$ROOT/benches/bias_nodeset.inc"

.control
set num_threads=1
* sweep the band from 100 MHz to 1 GHz
* The mismatch rows at every corner need the gain in band alone. These
* points are every other one of sp_high's grid, and the sweep costs a
* fraction of the whole two-port sweep on the resistance extraction.
sp dec 20 1e8 1e9
let Rbase = 50
wrs2p sp.s2p
.endc
.end
