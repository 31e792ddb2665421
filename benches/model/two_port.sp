* antler-step two-port for the model fit

.include "setup.inc"
.include "dut.inc"

.param range_level = {vdd}

* supplies
VDD VDD 0 {vdd}
VRANGE RANGE 0 {range_level}

* device and board
XDUT VDD 0 RFIN RFOUT RANGE dut
XBIN P1 RFIN app_dc_in
XBOUT P2 RFOUT app_dc_out
XCHOKE VDD RFOUT app_choke

* ports
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let Rbase = 50

* run high range
sp dec 20 1e7 1e10
wrs2p chain_high.s2p

* run low range
alterparam range_level = 0
reset
sp dec 20 1e7 1e10
wrs2p chain_low.s2p
.endc
.end
