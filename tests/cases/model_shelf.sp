* antler-step model shelves between 50 ohm ports

.param range_level = 1.2

VDD VDD 0 1.2
VRANGE RANGE 0 {range_level}

* poles far above the sweep, so only the shelves shape S21
NMODEL VDD 0 RFIN RFOUT RANGE antler_model
.model antler_model antler_step_model r_in_high=50 r_out_high=50 gain_high=6 shelf_high=4
+ f_shelf_high=40e6 f_pole_high=1e12 r_in_low=50 r_out_low=50 gain_low=2 shelf_low=2
+ f_shelf_low=10e6 leg_low=3 f_leg_low=60e6 f_pole_low=1e12 v_sat=1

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

* run 1 kHz, each range's upper corner and twice it
sp lin 3 1e3 79.999e6
wrs2p shelf_high.s2p
alterparam range_level = 0
reset
sp lin 3 1e3 119.999e6
wrs2p shelf_low.s2p
.endc
.end
