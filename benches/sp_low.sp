* antler-step two-port, low range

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
sp dec 40 1e7 3.2e10
let Rbase = 50
wrs2p sp.s2p
.endc
.end
