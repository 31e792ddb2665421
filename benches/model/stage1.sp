* antler-step input stage alone

.include "setup.inc"

.param range_level = {vdd}

* supplies
VDD VDD 0 {vdd}
VRANGE RANGE 0 {range_level}

* bias and stage
XBIAS VDD 0 RANGE VG1 VG2 VB replica_bias
XS1 VDD 0 IN D1 VG1 VB SRC1 FBG FBD in_stage
XRN VDD 0 RANGE FBG FBD SRC1 range_net

* fixture
* The stage's drain load in the core is C_C and the output stage, which the fit
* adds later, so both ports see it through ideal DC blocks that vanish at 100 MHz.
CIN P1 IN 1u
COUT D1 P2 1u

* ports
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let Rbase = 50

* run high range
sp dec 10 1e8 1e10
wrs2p stage1_high.s2p

* run low range
alterparam range_level = 0
reset
sp dec 10 1e8 1e10
wrs2p stage1_low.s2p
.endc
.end
