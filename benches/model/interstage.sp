* antler-step interstage coupling alone

.include "setup.inc"
.include "interstage.inc"

XCC D1 IN2 interstage

* ports
VP1 D1 0 dc 0 ac 1 portnum 1 z0 50
VP2 IN2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let Rbase = 50
sp dec 10 1e8 1e10
wrs2p interstage.s2p
.endc
.end
