* antler-step model between 50 ohm ports

.param range_level = 1.2

VDD VDD 0 1.2
VRANGE RANGE 0 {range_level}

NMODEL VDD 0 RFIN RFOUT RANGE antler_model
.model antler_model antler_step_model r_in_high=100 r_out_high=25 gain_high=6 f_pole_high=4e9
+ q_pole_high=0.8 r_in_low=50 r_out_low=50 gain_low=3 f_pole_low=8e9 q_pole_low=0.4 v_sat=1

* ideal feed and blocks around the ports
LFEED VDD RFOUT 1
CIN P1 RFIN 1
COUT RFOUT P2 1

VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50

.control
pre_osdi @OSDI@
set num_threads=1
let Rbase = 50
sp lin 3 1e6 4e9
wrs2p model_high.s2p
alterparam range_level = 0
reset
sp lin 3 1e6 8e9
wrs2p model_low.s2p
.endc
.end
