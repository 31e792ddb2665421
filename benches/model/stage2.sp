* antler-step output stage alone

.include "setup.inc"

* supplies
* RANGE reaches only the input-stage servo, so one run in the high range
* serves both ranges.
VDD VDD 0 {vdd}
VRANGE RANGE 0 {vdd}

* bias and stage
XBIAS VDD 0 RANGE VG1 VG2 VB replica_bias
XS2 0 IN2 OUT VG2 out_stage

* fixture
* An ideal feed and DC blocks stand for the board parts, which the model's
* bench adds again.
CIN P1 IN2 1u
LFEED VDD OUT 1m
COUT OUT P2 1u

* ports
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let Rbase = 50
sp dec 10 1e8 1e10
wrs2p stage2.s2p
.endc
.end
